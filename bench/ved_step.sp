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

* tone off for 50 ns, then -35, -30 and -25 dBm for 150 ns each
vamplitude amplitude 0 pwl(0 0 50n 0 50.02n {emf35} 200n {emf35} 200.02n {emf30} 350n {emf30} 350.02n {emf25} 500n {emf25})
bsource emf 0 v=v(amplitude)*sin(2*pi*2.44e9*time)
rsrc emf board 50 dtemp={source_dtemp}
xboard board rfin rfout vcs ved iref ibias irefset ibiasset vdd vrefsupply 0 board
rtone tone 0 50 ; tone driver off
xdut rfin tone rfout vdd 0 iref ibias vcs ved crestsense

* M2 threshold: one finger of M2 outside the IP, held at M2's own terminal voltages
ereplicadrain replicadrain 0 rfout 0 1
ereplicasource replicasource 0 xdut.xcore.xlna.cascode 0 1
xreplica replicadrain vdd replicasource 0 sg13_lv_nmos w=3u l=0.13u ng=1 rfmode=1 pre_layout=0 ; as extracted

.control
set wr_vecnames
set wr_singlescale
save v(ved) v(rfout) v(vdd) @n.xreplica.nsg13_lv_nmos[vth]
tran 20p 500n 0 20p
let gate_less_vth = v(vdd) - @n.xreplica.nsg13_lv_nmos[vth]
wrdata ved_step.tran.dat v(ved) v(rfout) gate_less_vth
.endc

.end
