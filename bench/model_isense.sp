model_isense: current sensor alone, Vcs after a step of the LNA current from 6 to 7 mA

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/bench/adc.sp

vsupply vdd 0 {vdd}
vrefsupply vrefsupply 0 {vdd}
ibias ibiasset 0 10u

* bias mirror from VDD, reference on its own supply
xibiasset ibiasset ibiasset vrefsupply vrefsupply sg13_lv_pmos w=4u l=4u ng=1
xibias ibias ibiasset vdd vdd sg13_lv_pmos w=4u l=4u ng=1

xdut vdd vddl 0 ibias vcs ampout ampout isense
xadc vcs 0 0 adc ; tracks VCS from its reset for the whole run

* LNA supply current, stepped at 400 ns once Vcs has recovered from the ADC's reset
iload vddl 0 pwl(0 6m 400n 6m 401n 7m 1.4u 7m)

* KLU factors the extracted leaves' many coupled nets in about a third of the default solver's time.
.options klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vcs)
tran 1n 1.4u 0 1n
wrdata model_isense.tran.dat v(vcs)
.endc

.end
