top_tran: crestsense from a supply ramp with a -30 dBm tone at 2.44 GHz

.include spice/crestsense.sp
.include bench/board.sp

.param emf30={2*sqrt(0.1*pow(10,-3.0))}

* The DC values serve the AC gain check only, and the run starts from the ramp's 0 V.
vsupply vdd 0 dc {vdd} pwl(0 0 50n {vdd})
vrefsupply vrefsupply 0 dc {vdd} pwl(0 0 50n {vdd})
iref irefset 0 600u
ibias ibiasset 0 10u

vsource emf 0 dc 0 ac 1 sin(0 {emf30} 2.44e9)
rsrc emf board 50 dtemp={source_dtemp}
xboard board rfin rfout vcs ved vedref vedraw ed_sample iref ibias irefset ibiasset vdd vrefsupply 0 board
rtone tone 0 50 ; tone driver off
xdut rfin tone rfout vdd 0 iref ibias vcs ved vedref vedraw ed_sample crestsense

* KLU factors the extracted leaves' many coupled nets in about a third of the default solver's time.
.options klu

.control
set wr_vecnames
set wr_singlescale
save v(rfin) v(rfout) v(vdd) i(vsupply)

* Gear needs 5 ps steps to hold the tanks (20 ps read 0.7 dB low). Rb and Cblk settle M1's gate
* with a time constant of about 66 ns at slow_hot, so the gain and the power are read at 600 ns,
* after eight of them (at 400 ns the gain read 0.1 dB and the power 1 % low).
tran 5p 600n 0 5p
wrdata top_tran.tran.dat v(rfin) v(rfout) v(vdd) i(vsupply)

ac lin 1 2.44e9 2.44e9
wrdata top_tran.ac.dat v(rfin) v(rfout)
.endc

.end
