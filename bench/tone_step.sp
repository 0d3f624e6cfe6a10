tone_step: self-test tone on the TONE pin, sensor outputs into the switched ADC load, and the tone's margins

.include spice/crestsense.sp
.include bench/board.sp

.param tone_peak=0.25
.param vswr=1 vswr_phase=0
.param adc_held=1 tone_gate=1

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
vsource emf 0 dc 0 ac 1
rsrc board emf {50*board_norm/(1-board_gamma*board_gamma)} dtemp={source_dtemp}
lboard board emf 2n ; 33 mS, above the 15 mS of susceptance on the circle
cboard board emf {(1/(board_omega*2e-9)-2*board_gamma*sin(board_angle)/(50*board_norm))/board_omega}
xboard board rfin rfout vcs ved iref ibias irefset ibiasset vdd vrefsupply 0 board adc_swap=200n adc_held={adc_held}

* TONE
* A tenth of the tone from 10 ns gives the small-signal gain, and the tone itself follows at 25 ns.
vamplitude amplitude 0 pwl(0 0 10n 0 10.02n {0.1*tone_gate*tone_peak} 25n {0.1*tone_gate*tone_peak}
+ 25.02n {tone_gate*tone_peak} 175n {tone_gate*tone_peak})
btone tonesource 0 v=v(amplitude)*sin(2*pi*2.44e9*time)
rtone tonesource tone 50
xdut rfin tone rfout vdd 0 iref ibias vcs ved crestsense

.control
set wr_vecnames
set wr_singlescale
set adc_settling = 1
save v(ved) v(vcs) v(rfin) v(board) v(rfout) v(xdut.xcore.vddl) i(vsource)
save @n.xdut.xcore.xlna.xm2a.nsg13_lv_nmos[vth] @n.xdut.xcore.xenvdet.xmfollower.nsg13_lv_nmos[ids]

* TONE ON
* Each sampling capacitor sits on its output from the operating point. Gear needs 5 ps steps to
* hold the tanks (20 ps read 0.7 dB low).
tran 5p 175n 0 5p
let m2_vth = @n.xdut.xcore.xlna.xm2a.nsg13_lv_nmos[vth]
let m2_gate = v(xdut.xcore.vddl)
let follower_ids = @n.xdut.xcore.xenvdet.xmfollower.nsg13_lv_nmos[ids]
wrdata tone_step.tran.dat v(ved) v(vcs) v(rfin) v(board) i(vsource) v(rfout) m2_gate m2_vth follower_ids

ac lin 1 2.44e9 2.44e9
wrdata tone_step.ac.dat v(rfin) v(rfout)

* ADC TRACK PHASES
* From VSS, then from the other channel, with the tone off. No RF runs, so 20 ps steps serve. This
* runs last because device probes read only their operating point after a reset.
if $adc_settling
  alterparam adc_held=0
  alterparam tone_gate=0
  reset
  tran 20p 400n 0 20p
  wrdata tone_step.adc.dat v(ved) v(vcs)
end
.endc

.end
