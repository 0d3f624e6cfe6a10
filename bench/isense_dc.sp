isense_dc: current-sensor transfer over 50 to 150 % of the LNA current

.include spice/crestsense.sp
.include bench/board.sp

vsupply vdd 0 {vdd}
vrefsupply vrefsupply 0 {vdd}
iref irefset 0 100u
ibias ibiasset 0 10u

vsource emf 0 0
rsrc emf board 50 dtemp={source_dtemp}
xboard board rfin rfout vcs ved iref ibias irefset ibiasset vdd vrefsupply 0 board
rtone tone 0 50 ; tone driver off
xdut rfin tone rfout vdd 0 iref ibias vcs ved crestsense

.control
set wr_vecnames
set wr_singlescale
save v(vcs) @n.xdut.xcore.xisense.xrs1.nr1[ibody] @n.xdut.xcore.xisense.xrs2.nr1[ibody] @n.xdut.xcore.xisense.xrs3.nr1[ibody] @n.xdut.xcore.xisense.xrs4.nr1[ibody] @n.xdut.xcore.xisense.xrs5.nr1[ibody] @n.xdut.xcore.xisense.xrs6.nr1[ibody] @n.xdut.xcore.xisense.xrs7.nr1[ibody] @n.xdut.xcore.xisense.xrs8.nr1[ibody] @n.xdut.xcore.xisense.xrs9.nr1[ibody]
dc iref 30u 300u 1u
* current through Rs, the sum of its nine segments
let irs = @n.xdut.xcore.xisense.xrs1.nr1[ibody] + @n.xdut.xcore.xisense.xrs2.nr1[ibody] + @n.xdut.xcore.xisense.xrs3.nr1[ibody] + @n.xdut.xcore.xisense.xrs4.nr1[ibody] + @n.xdut.xcore.xisense.xrs5.nr1[ibody] + @n.xdut.xcore.xisense.xrs6.nr1[ibody] + @n.xdut.xcore.xisense.xrs7.nr1[ibody] + @n.xdut.xcore.xisense.xrs8.nr1[ibody] + @n.xdut.xcore.xisense.xrs9.nr1[ibody]
wrdata isense_dc.dc.dat v(vcs) irs
.endc

.end
