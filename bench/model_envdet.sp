model_envdet: both detectors on one IBIAS at 2.44 GHz, RFOUT's behind the tank's resistance and refdet's in the tone's phase, with their difference stages

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/bench/adc.sp

.param rfout_dc=$RFOUT_DC
.param refin_dc=$REFIN_DC
.param ref_ratio=$REF_RATIO
.param ref_phase=$REF_PHASE

vsupply vdd 0 {vdd}
vrefsupply vrefsupply 0 {vdd}
ibias ibiasset 0 10u

* bias mirror from VDD, reference on its own supply
xibiasset ibiasset ibiasset vrefsupply vrefsupply sg13_lv_pmos w=4u l=4u ng=1
xibias ibias ibiasset vdd vdd sg13_lv_pmos w=4u l=4u ng=1
* IBIAS diode, as in isense
xmbias ibias ibias 0 0 sg13_lv_nmos w=2u l=2u ng=1

* EMF peaks 0, 0.2, 0.05, 0.1, 0.15 and 0.3 V, ending at 40, 190, 290, 390, 490 and 590 ns
* ED_SAMPLE falls at 2 ns and the levels are read at 40 and 190 ns, as tone_step reads the tone off
* and on, so the step from 0 to 0.2 V gives the difference stage's gain and the lag. The later
* levels settle within 100 ns.
vamplitude amplitude 0 pwl(0 0 40n 0 40.02n 0.2 190n 0.2 190.02n 0.05 290n 0.05 290.02n 0.1 390n 0.1
+ 390.02n 0.15 490n 0.15 490.02n 0.3 590n 0.3)
bsource emf 0 v={rfout_dc}+v(amplitude)*sin(2*pi*2.44e9*time)
rtank emf rfout 220

* REFIN follows RFOUT at the ratio and phase of the tone run, behind the same 220 ohm.
* Each follower's sink couples its input onto the shared IBIAS, and at the tone the two inputs are
* nearly in opposite phase. A detector run alone reads its rise about 4 % off at slow_hot.
bref refemf 0 v={refin_dc}+{ref_ratio}*v(amplitude)*sin(2*pi*2.44e9*time+ref_phase*pi/180)
rref refemf refin 220

* controller's ED_SAMPLE edge and series resistance, as on the board
vsample sample_drive 0 pwl(0 {vdd} 2n {vdd} 3n 0)
rsample sample_drive ed_sample 100
xdut rfout vdd vdd 0 ibias ed_sample vedraw ved envdet
xrefdet refin vdd vdd 0 ibias ed_sample refraw vedref envdet

* The ADC's capacitors sit on VED and VEDREF from the operating point, and none on VEDRAW, as in
* tone_step's tone run. On VEDRAW the 2 pF from its reset kept the levels creeping for 150 ns.
xadcved 0 ved 0 adc held=1
xadcref 0 vedref 0 adc held=1

* KLU factors the extracted leaves' many coupled nets in about a third of the default solver's time.
.options klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(rfout) v(vedraw) v(ved) v(refin) v(refraw) v(vedref)
tran 10p 590n 0 10p
wrdata model_envdet.tran.dat v(rfout) v(vedraw) v(ved) v(refin) v(refraw) v(vedref)
.endc

.end
