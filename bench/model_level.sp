model_level: whole circuit driven at 2.44 GHz from its operating point, board source or TONE, with refdet's input

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/crestsense.sp
.include $ROOT/bench/board.sp

.param source_emf=$SOURCE_EMF
.param tone_emf=$TONE_EMF

vsupply vdd 0 {vdd}
vrefsupply vrefsupply 0 {vdd}
iref irefset 0 600u
ibias ibiasset 0 10u

vsource emf 0 dc 0 ac 1 sin(0 {source_emf} 2.44e9)
rsrc emf board 50 dtemp={source_dtemp}
xboard board rfin rfout vcs ved vedref vedraw ed_sample iref ibias irefset ibiasset vdd vrefsupply 0 board
vtone tonesource 0 dc 0 sin(0 {tone_emf} 2.44e9)
rtone tonesource tone 50
xdut rfin tone rfout vdd 0 iref ibias vcs ved vedref vedraw ed_sample crestsense

* Gear at 20 ps damps the tanks (0.3 dB less gain) and stops on a too small time step at -15 dBm,
* and 10 ps stops at -12 dBm. 5 ps agrees with 10 ps and with reltol=1e-4 within 0.02 dB.
* KLU factors the extracted leaves' many coupled nets in about a third of the default solver's time.
.options klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(rfin) v(rfout) v(xdut.xcore.refin) l.xdut.xcore.xls.l1#branch
ac lin 1 2.44e9 2.44e9
wrdata model_level.ac.dat v(rfin) v(rfout)
tran 5p 16.393443n 0 5p
let ils = l.xdut.xcore.xls.l1#branch
let refin = v(xdut.xcore.refin)
wrdata model_level.tran.dat v(rfin) v(rfout) ils refin
.endc

.end
