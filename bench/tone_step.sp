tone_step: self-test tone on the TONE pin, both detectors' difference stages, sensor outputs into the switched ADC load, and the tone's margins

.include spice/crestsense.sp
.include bench/board.sp

.param tone_peak=0.25
.param vswr=1 vswr_phase=0
.param adc_held=1 tone_gate=1 sample_fall=2n tone_shift=0
.param adc_start=1 adc_swap=2 raw_start=1 raw_swap=2
* adc_settling=0 leaves out the ADC's track phases, for runs that read the tone step alone
.param adc_settling=1
.csparam adc_settling={adc_settling}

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
xboard board rfin rfout vcs ved vedref vedraw ed_sample iref ibias irefset ibiasset vdd vrefsupply 0 board
+ adc_held={adc_held} adc_start={adc_start} adc_swap={adc_swap} raw_start={raw_start} raw_swap={raw_swap} sample_fall={sample_fall}

* TONE
* ED_SAMPLE falls at 2 ns, as the controller drops it before the tone. A tenth of the tone from 40 ns
* gives the small-signal gain, and the tone itself follows at 55 ns.
vamplitude amplitude 0 pwl(0 0 {40n-tone_shift} 0 {40.02n-tone_shift} {0.1*tone_gate*tone_peak}
+ {55n-tone_shift} {0.1*tone_gate*tone_peak} {55.02n-tone_shift} {tone_gate*tone_peak} 205n {tone_gate*tone_peak})
btone tonesource 0 v=v(amplitude)*sin(2*pi*2.44e9*time)
rtone tonesource tone 50
xdut rfin tone rfout vdd 0 iref ibias vcs ved vedref vedraw ed_sample crestsense

* KLU factors the extracted leaves' many coupled nets in about a third of the default solver's time.
.options klu

.control
set wr_vecnames
set wr_singlescale
save v(ved) v(vedref) v(vedraw) v(xdut.xcore.refraw) v(xdut.xcore.xenvdet.ref) v(xdut.xcore.xrefdet.ref)
save v(vcs) v(rfin) v(board) v(rfout) v(xdut.xcore.vddl) i(vsource)
save @n.xdut.xcore.xlna.xm2a.nsg13_lv_nmos[vth] @n.xdut.xcore.xenvdet.xmfollower.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xrefdet.xmfollower.nsg13_lv_nmos[ids]

* TONE ON
* The sampling capacitors of VED and VEDREF sit on their outputs from the operating point. VEDRAW's is
* left off, since the ADC reads VEDRAW only before the tone. Gear needs 5 ps steps to hold the tanks
* (20 ps read 0.7 dB low).
tran 5p 205n 0 5p
let m2_vth = @n.xdut.xcore.xlna.xm2a.nsg13_lv_nmos[vth]
let m2_gate = v(xdut.xcore.vddl)
let follower_ids = @n.xdut.xcore.xenvdet.xmfollower.nsg13_lv_nmos[ids]
let ref_follower_ids = @n.xdut.xcore.xrefdet.xmfollower.nsg13_lv_nmos[ids]
let ref = v(xdut.xcore.xenvdet.ref)
let ref_ref = v(xdut.xcore.xrefdet.ref)
let refraw = v(xdut.xcore.refraw)
wrdata tone_step.tran.dat v(ved) v(vedref) v(vedraw) refraw ref ref_ref v(vcs) v(rfin) v(board) i(vsource) v(rfout)
+ m2_gate m2_vth follower_ids ref_follower_ids

ac lin 1 2.44e9 2.44e9
wrdata tone_step.ac.dat v(rfin) v(rfout)

* ADC TRACK PHASES
* No run here needs the tank's level, so 20 ps steps serve. These run last because device probes read
* only their operating point after a reset.
if adc_settling
  * VCS and VEDRAW with the tone off and ED_SAMPLE high, from VSS, then from each other
  alterparam adc_held=0
  alterparam tone_gate=0
  alterparam sample_fall=1
  alterparam raw_start=0
  alterparam raw_swap=200n
  reset
  tran 20p 400n 0 20p
  wrdata tone_step.adc.dat v(vcs) v(vedraw)

  * VED and VEDREF with the tone on from 25 ns, from VSS at 110 ns, then from each other, and again
  * with each sampling capacitor held from the operating point. The difference of the two runs is
  * the ADC's share alone, while VED and VEDREF are still rising.
  alterparam tone_gate=1
  alterparam tone_shift=30n
  alterparam sample_fall=2n
  alterparam raw_start=1
  alterparam raw_swap=2
  alterparam adc_start=110n
  alterparam adc_swap=310n
  reset
  tran 20p 510n 0 20p
  wrdata tone_step.adc_on.dat v(ved) v(vedref)
  alterparam adc_held=1
  reset
  tran 20p 510n 0 20p
  wrdata tone_step.adc_held.dat v(ved) v(vedref)
end
.endc

.end
