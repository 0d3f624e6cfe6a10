tone_step: self-test tone on the TONE pin, envelope-detector and current-sensor response

.include spice/crestsense.sp
.include bench/board.sp

.param tone_peak=0.25
.param board_ohm=50 ; 25 and 100 ohm give a 2:1 VSWR at phases 180 and 0 deg

vsupply vdd 0 {vdd}
vrefsupply vrefsupply 0 {vdd}
iref irefset 0 100u
ibias ibiasset 0 10u

* board terminated
vsource emf 0 0
rsrc emf board {board_ohm} dtemp={source_dtemp}
xboard board rfin rfout vcs ved iref ibias irefset ibiasset vdd vrefsupply 0 board

* tone driver: held at VSS through 50 ohm, then on at 150 ns
vamplitude amplitude 0 pwl(0 0 150n 0 150.02n {tone_peak} 300n {tone_peak})
btone tonesource 0 v=v(amplitude)*sin(2*pi*2.44e9*time)
rtone tonesource tone 50
xdut rfin tone rfout vdd 0 iref ibias vcs ved crestsense

.control
set wr_vecnames
set wr_singlescale
save v(ved) v(vcs) v(board)
tran 20p 300n 0 20p
wrdata tone_step.tran.dat v(ved) v(vcs) v(board)
.endc

.end
