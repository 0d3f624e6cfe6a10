model_envdet: envelope detector alone, 2.44 GHz around the RFOUT level behind the tank's resistance

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/bench/adc.sp

.param rfout_dc=$RFOUT_DC

vsupply vdd 0 {vdd}
vrefsupply vrefsupply 0 {vdd}
ibias ibiasset 0 10u

* bias mirror from VDD, reference on its own supply
xibiasset ibiasset ibiasset vrefsupply vrefsupply sg13_lv_pmos w=4u l=4u ng=1
xibias ibias ibiasset vdd vdd sg13_lv_pmos w=4u l=4u ng=1
* IBIAS diode, as in isense
xmbias ibias ibias 0 0 sg13_lv_nmos w=2u l=2u ng=1

* EMF peaks 0, 0.2, 0.05, 0.1, 0.15 and 0.3 V for 150 ns each
* Ved recovers from the ADC's reset within the first segment (20 ns time constant).
* The step from 0 to 0.2 V, near the self-test level, gives the time constant.
vamplitude amplitude 0 pwl(0 0 150n 0 150.02n 0.2 300n 0.2 300.02n 0.05 450n 0.05 450.02n 0.1 600n 0.1
+ 600.02n 0.15 750n 0.15 750.02n 0.3 900n 0.3)
bsource emf 0 v={rfout_dc}+v(amplitude)*sin(2*pi*2.44e9*time)
rtank emf rfout 220

xdut rfout vdd 0 ibias ved envdet
xadc ved 0 0 adc ; tracks VED from its reset for the whole run

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(rfout) v(ved)
tran 10p 900n 0 10p
wrdata model_envdet.tran.dat v(rfout) v(ved)
.endc

.end
