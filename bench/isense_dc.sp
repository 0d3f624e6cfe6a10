isense_dc: current-sensor transfer over 50 to 150 % of the LNA current

.include spice/crestsense.sp
.include bench/board.sp

vsupply vdd 0 {vdd}
vrefsupply vrefsupply 0 {vdd}
iref irefset 0 600u
ibias ibiasset 0 10u

vsource emf 0 0
rsrc emf board 50 dtemp={source_dtemp}
xboard board rfin rfout vcs ved vedref vedraw ed_sample iref ibias irefset ibiasset vdd vrefsupply 0 board
rtone tone 0 50 ; tone driver off
xdut rfin tone rfout vdd 0 iref ibias vcs ved vedref vedraw ed_sample crestsense

.control
set wr_vecnames
set wr_singlescale
save v(vcs) l.xdut.xcore.xls.l1#branch
dc iref 180u 1.8m 6u
* At DC the current through Rs is the LNA's drain current, which leaves through Ls: VDDL has no other
* DC load, and the drawn leaves offer no device probes.
let irs = l.xdut.xcore.xls.l1#branch
wrdata isense_dc.dc.dat v(vcs) irs
.endc

.end
