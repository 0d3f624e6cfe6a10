ved_step: envelope-detector response and output swing as the board drive steps at 2.44 GHz

.include spice/crestsense.sp
.include bench/board.sp

* EMF peak of a 50 ohm source of available power P (dBm): 2*sqrt(2*50*1e-3*10^(P/10))
.param emf35={2*sqrt(0.1*pow(10,-3.5))}
.param emf30={2*sqrt(0.1*pow(10,-3.0))}
.param emf25={2*sqrt(0.1*pow(10,-2.5))}

vsupply vdd 0 {vdd}
vrefsupply vrefsupply 0 {vdd}
iref irefset 0 600u
ibias ibiasset 0 10u

* tone off for 20 ns, then -35, -30 and -25 dBm for 120 ns each, six time constants of VED
vamplitude amplitude 0 pwl(0 0 20n 0 20.02n {emf35} 140n {emf35} 140.02n {emf30} 260n {emf30} 260.02n {emf25} 380n {emf25})
bsource drive 0 v=v(amplitude)*sin(2*pi*2.44e9*time)
vsignal drive emf dc 0 ac 1 ; the AC drive of the gain check
rsrc emf board 50 dtemp={source_dtemp}
xboard board rfin rfout vcs ved vedref vedraw ed_sample iref ibias irefset ibiasset vdd vrefsupply 0 board adc_held=1
+ raw_held=1
rtone tone 0 50 ; tone driver off
* ED_SAMPLE stays high, so VEDRAW carries the detector's raw level, the Ved of the rise row.
xdut rfin tone rfout vdd 0 iref ibias vcs ved vedref vedraw ed_sample crestsense

* KLU factors the extracted leaves' many coupled nets in about a third of the default solver's time.
.options klu

.control
set wr_vecnames
set wr_singlescale
save v(vedraw) v(rfin) v(rfout) v(xdut.xcore.vddl) @n.xdut.xcore.xlna.xm2a.nsg13_lv_nmos[vth]

* Gear needs 5 ps steps to hold the tanks (20 ps read 0.7 dB low).
tran 5p 380n 0 5p
let gate_less_vth = v(xdut.xcore.vddl) - @n.xdut.xcore.xlna.xm2a.nsg13_lv_nmos[vth]
wrdata ved_step.tran.dat v(vedraw) v(rfin) v(rfout) gate_less_vth

ac lin 1 2.44e9 2.44e9
wrdata ved_step.ac.dat v(rfin) v(rfout)
.endc

.end
