model_dc: LNA current and Vcs of the whole circuit against IREF, through the board's mirror

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/crestsense.sp
.include $ROOT/bench/board.sp

vsupply vdd 0 {vdd}
vrefsupply vrefsupply 0 {vdd}
iref irefset 0 600u
ibias ibiasset 0 10u

vsource emf 0 0
rsrc emf board 50 dtemp={source_dtemp}
xboard board rfin rfout vcs ved vedref vedraw ed_sample irefpin ibias irefset ibiasset vdd vrefsupply 0 board
viref irefpin iref 0 ; IREF pin current
rtone tone 0 50 ; tone driver off
xdut rfin tone rfout vdd 0 iref ibias vcs ved vedref vedraw ed_sample crestsense

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vcs) v(rfout) v(xdut.xcore.refin) i(viref) l.xdut.xcore.xls.l1#branch
dc iref 240u 960u 12u
* The LNA current is taken from Ls, as in isense_dc.
let ipin = i(viref)
let ils = l.xdut.xcore.xls.l1#branch
let refin = v(xdut.xcore.refin)
wrdata model_dc.dc.dat v(vcs) v(rfout) ipin ils refin
.endc

.end
