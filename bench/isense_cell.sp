isense_cell: drawn current sensor alone over 50 to 150 % of the LNA current

.include bench/adc.sp

vsupply vdd 0 {vdd}
vrefsupply vrefsupply 0 {vdd}
ibias ibiasset 0 10u

* bias mirror from VDD, reference on its own supply
xibiasset ibiasset ibiasset vrefsupply vrefsupply sg13_lv_pmos w=4u l=4u ng=1
xibias ibias ibiasset vdd vdd sg13_lv_pmos w=4u l=4u ng=1

xdut vdd vddl 0 ibias vcs ampout ampout isense

* ADC sampling load, shared with the detector's channel
xadc vcs ved 0 adc
vved ved 0 0.4

* LNA supply current
vload vddl lna 0
iload lna 0 6m

.control
set wr_vecnames
set wr_singlescale
save v(vcs) i(vload)
dc iload 2.5m 9.5m 50u
let isupply = i(vload)
wrdata isense_cell.dc.dat v(vcs) isupply
.endc

.end
