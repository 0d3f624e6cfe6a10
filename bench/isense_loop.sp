isense_loop: phase margin of the current-sensor loop at 50, 100 and 150 % of the LNA current

.include spice/crestsense.sp
.include bench/board.sp

vsupply vdd 0 {vdd}
vrefsupply vrefsupply 0 {vdd}
iref irefset 0 600u
ibias ibiasset 0 10u

vsource emf 0 0
rsrc emf board 50 dtemp={source_dtemp}
xboard board rfin rfout vcs ved vedref vedraw ed_sample iref ibias irefset ibiasset vdd vrefsupply 0 board
rtone tone 0 50 ; tone driver off

* loop opened between the amplifier output and the copy transistor's gate
xdut rfin tone rfout vdd 0 iref ibias vcs ved vedref vedraw ed_sample aout pg crestsense_core
vprobe pg aout dc 0 ac 1
iinject 0 pg dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
save v(aout) v(pg) i(vprobe)
foreach share 50 100 150
  let amps = $share * 6e-6
  alter iref dc = $&amps
  alter vprobe acmag = 1
  alter iinject acmag = 0
  ac dec 20 10 10g
  wrdata isense_loop.v{$share}.dat v(aout) v(pg)
  alter vprobe acmag = 0
  alter iinject acmag = 1
  ac dec 20 10 10g
  wrdata isense_loop.i{$share}.dat i(vprobe)
end
.endc

.end
