envdet_cell: drawn envelope detector alone as its 2.44 GHz input steps from -35 to -25 dBm, then its difference stage

.include bench/adc.sp

* RFOUT peak amplitudes at -35 and -25 dBm in the whole circuit at tt (ved_step on the first drawn
* LNA; the re-centred one reads 0.339 V at -25 dBm)
.param rfout35=0.113
.param rfout25=0.366

vsupply vdd 0 {vdd}
vamp vddamp 0 {vdd}
vrefsupply vrefsupply 0 {vdd}
ibias ibiasset 0 10u

* bias mirror from VDD, reference on its own supply
xibiasset ibiasset ibiasset vrefsupply vrefsupply sg13_lv_pmos w=4u l=4u ng=1
xibias ibias ibiasset vdd vdd sg13_lv_pmos w=4u l=4u ng=1
* IBIAS diode, as in isense
xmbias ibias ibias 0 0 sg13_lv_nmos w=2u l=2u ng=1

* tone around the RFOUT level, behind the LNA tank's resistance, 150 ns at each level
* ED_SAMPLE falls at 290 ns, and a 1 dB step at 300 ns gives the difference stage's gain.
vamplitude amplitude 0 pwl(0 {rfout35} 150n {rfout35} 150.02n {rfout25} 300n {rfout25}
+ 300.02n {1.122*rfout25} 450n {1.122*rfout25})
vsample sample_drive 0 pwl(0 {vdd} 290n {vdd} 291n 0)
rsample sample_drive ed_sample 100
bsource emf 0 v={vdd-0.09}+v(amplitude)*sin(2*pi*2.44e9*time)
rtank emf rfout 220

xdut rfout vdd vddamp 0 ibias ed_sample vedraw ved envdet
xadcraw vedraw 0 0 adc ; tracks from VSS, never swaps
xadcved ved 0 0 adc

* KLU factors the extracted leaves' many coupled nets in about a third of the default solver's time.
.options klu

.control
set wr_vecnames
set wr_singlescale
save v(vedraw) v(ved) v(vddamp) i(vamp)
tran 20p 450n 0 20p
wrdata envdet_cell.tran.dat v(vedraw) v(ved) v(vddamp) i(vamp)
.endc

.end
