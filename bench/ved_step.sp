ved_step: envelope-detector response and output swing as the board drive steps at 2.44 GHz

.include spice/crestsense.sp
.include bench/board.sp

* EMF peak of a 50 ohm source of available power P (dBm): 2*sqrt(2*50*1e-3*10^(P/10))
.param emf35={2*sqrt(0.1*pow(10,-3.5))}
.param emf30={2*sqrt(0.1*pow(10,-3.0))}
.param emf25={2*sqrt(0.1*pow(10,-2.5))}

vsupply vdd 0 {vdd}
vrefsupply vrefsupply 0 {vdd}
iref irefset 0 100u
ibias ibiasset 0 10u

* tone off, then -35, -30 and -25 dBm, 150 ns each
vamplitude amplitude 0 pwl(0 0 150n 0 150.02n {emf35} 300n {emf35} 300.02n {emf30} 450n {emf30} 450.02n {emf25} 600n {emf25})
bsource emf 0 v=v(amplitude)*sin(2*pi*2.44e9*time)
rsrc emf board 50 dtemp={source_dtemp}
xboard board rfin rfout vcs ved iref ibias irefset ibiasset vdd vrefsupply 0 board
rtone tone 0 50 ; tone driver off
xdut rfin tone rfout vdd 0 iref ibias vcs ved crestsense

.control
set wr_vecnames
set wr_singlescale
save v(ved) v(rfout) v(vdd) @n.xdut.xcore.xlna.xm2a.nsg13_lv_nmos[vth]
tran 20p 600n 0 20p
let gate_less_vth = v(vdd) - @n.xdut.xcore.xlna.xm2a.nsg13_lv_nmos[vth]
wrdata ved_step.tran.dat v(ved) v(rfout) gate_less_vth
.endc

.end
