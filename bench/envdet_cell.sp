envdet_cell: drawn envelope detector alone as its 2.44 GHz input steps from -35 to -25 dBm

.include bench/adc.sp

* RFOUT peak amplitudes at -35 and -25 dBm in the whole circuit at tt (ved_step on the first drawn
* LNA; the re-centred one reads 0.339 V at -25 dBm)
.param rfout35=0.113
.param rfout25=0.366

vsupply vdd 0 {vdd}
vrefsupply vrefsupply 0 {vdd}
ibias ibiasset 0 10u

* bias mirror from VDD, reference on its own supply
xibiasset ibiasset ibiasset vrefsupply vrefsupply sg13_lv_pmos w=4u l=4u ng=1
xibias ibias ibiasset vdd vdd sg13_lv_pmos w=4u l=4u ng=1
* IBIAS diode, as in isense
xmbias ibias ibias 0 0 sg13_lv_nmos w=2u l=2u ng=1

* tone around the RFOUT level, behind the LNA tank's resistance, 150 ns at each level
vamplitude amplitude 0 pwl(0 {rfout35} 150n {rfout35} 150.02n {rfout25} 300n {rfout25})
bsource emf 0 v={vdd-0.09}+v(amplitude)*sin(2*pi*2.44e9*time)
rtank emf rfout 220

xdut rfout vdd 0 ibias ved envdet
xadc ved 0 0 adc ; tracks VED from VSS, never swaps

.control
set wr_vecnames
set wr_singlescale
save v(ved)
tran 20p 300n 0 20p
wrdata envdet_cell.tran.dat v(ved)
.endc

.end
