lna_ac: gain, noise figure and input match of crestsense at 2.44 GHz

.include spice/crestsense.sp
.include bench/board.sp

vsupply vdd 0 {vdd}
vrefsupply vrefsupply 0 {vdd}
iref irefset 0 600u
ibias ibiasset 0 10u

vsource emf 0 dc 0 ac 1
rsrc emf board 50 dtemp={source_dtemp}
xboard board rfin rfout vcs ved vedref vedraw ed_sample iref ibias irefset ibiasset vdd vrefsupply 0 board
rtone tone 0 50 ; tone driver off
xdut rfin tone rfout vdd 0 iref ibias vcs ved vedref vedraw ed_sample crestsense

.control
set wr_vecnames
set wr_singlescale
save v(rfin) v(rfout) v(board)
ac lin 181 2.0e9 2.9e9
wrdata lna_ac.ac.dat v(rfin) v(rfout) v(board)

delete all
* The trailing 1 keeps each device's contribution, onoise_rsrc among them.
noise v(rfout) vsource lin 17 2.36e9 2.52e9 1
setplot noise1
wrdata lna_ac.noise.dat onoise_spectrum onoise_rsrc
.endc

.end
