tone_step: self-test tone on the TONE pin, sensor outputs into the switched ADC load, and the tone's margins

.include spice/crestsense.sp
.include bench/board.sp

.param tone_peak=0.25
.param vswr=1 vswr_phase=0

vsupply vdd 0 {vdd}
vrefsupply vrefsupply 0 {vdd}
iref irefset 0 600u
ibias ibiasset 0 10u

* BOARD
* The load is R in parallel with L and C, so that RFIN keeps its DC path through the board. L is fixed
* and C sets the susceptance of the point on the VSWR circle at 2.44 GHz. vswr=1 gives 50 ohm there.
.param board_gamma={(vswr-1)/(vswr+1)}
.param board_angle={vswr_phase*3.14159265358979/180}
.param board_norm={1+2*board_gamma*cos(board_angle)+board_gamma*board_gamma}
.param board_omega={2*3.14159265358979*2.44e9}
vsource emf 0 0
rsrc board emf {50*board_norm/(1-board_gamma*board_gamma)} dtemp={source_dtemp}
lboard board emf 2n ; 33 mS, above the 15 mS of susceptance on the circle
cboard board emf {(1/(board_omega*2e-9)-2*board_gamma*sin(board_angle)/(50*board_norm))/board_omega}
xboard board rfin rfout vcs ved iref ibias irefset ibiasset vdd vrefsupply 0 board adc_swap=200n

* TONE
* Both ADC track phases (from VSS, then from the other channel) run with the tone off, and the tone
* comes on at 400 ns with the capacitors still in place.
vamplitude amplitude 0 pwl(0 0 400n 0 400.02n {tone_peak} 550n {tone_peak})
btone tonesource 0 v=v(amplitude)*sin(2*pi*2.44e9*time)
rtone tonesource tone 50
xdut rfin tone rfout vdd 0 iref ibias vcs ved crestsense

.control
set wr_vecnames
set wr_singlescale
save v(ved) v(vcs) v(board) v(rfout) v(vdd) i(vsource)
save @n.xdut.xcore.xlna.xm2a.nsg13_lv_nmos[vth] @n.xdut.xcore.xenvdet.xmfollower.nsg13_lv_nmos[ids]
tran 20p 550n 0 20p
let m2_vth = @n.xdut.xcore.xlna.xm2a.nsg13_lv_nmos[vth]
let follower_ids = @n.xdut.xcore.xenvdet.xmfollower.nsg13_lv_nmos[ids]
wrdata tone_step.tran.dat v(ved) v(vcs) v(board) i(vsource) v(rfout) v(vdd) m2_vth follower_ids
.endc

.end
