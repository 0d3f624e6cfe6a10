reading_noise: noise of one VED and one VEDREF reading with the difference stages amplifying, from .noise

.include spice/crestsense.sp
.include bench/board.sp

.param sample_level=0 hold_fall=100n

vsupply vdd 0 {vdd}
vrefsupply vrefsupply 0 {vdd}
iref irefset 0 600u
ibias ibiasset 0 10u

* BOARD
* No received signal and no tone: RFIN sees the board's 50 ohm and TONE the tone source's.
vsource emf 0 dc 0 ac 1
rsrc board emf 50 dtemp={source_dtemp}
rtone tone 0 50
xboard board rfin rfout vcs ved vedref vedraw ed_sample iref ibias irefset ibiasset vdd vrefsupply 0 board
+ adc_held=1 raw_held=1 sample_high={sample_level} sample_fall={hold_fall}
xdut rfin tone rfout vdd 0 iref ibias vcs ved vedref vedraw ed_sample crestsense

.control
set wr_vecnames
set wr_singlescale

* HELD STATE
* With ED_SAMPLE at VSS the operating point has no path to X and Y but leakage, and the stage rails.
* The switches' gates are lowered instead until they no longer hold X at REF, and the lowest level that
* still does is kept: its off resistance puts the sampling capacitor's corner far below the band.
set level = 0.5
foreach trial 0.5 0.45 0.4 0.35 0.3 0.25 0.2 0.15
  alterparam sample_level = $trial
  reset
  op
  let held = abs(v(xdut.xcore.xenvdet.x) - v(xdut.xcore.xenvdet.ref))
  let held_ref = abs(v(xdut.xcore.xrefdet.x) - v(xdut.xcore.xrefdet.ref))
  if held < 1m and held_ref < 1m
    set level = $trial
  end
end
alterparam sample_level = $level
reset
op
let level = $level
wrdata reading_noise.op.dat level v(ed_sample) v(xdut.xcore.xenvdet.x) v(xdut.xcore.xenvdet.ref)
+ v(xdut.xcore.xrefdet.x) v(xdut.xcore.xrefdet.ref)

* Each ADC track capacitor sits on its output through the 200 ohm switch.
noise v(ved) vsource dec 40 1k 1g
setplot previous
wrdata reading_noise.ved.dat onoise_spectrum
noise v(vedref) vsource dec 40 1k 1g
setplot previous
wrdata reading_noise.vedref.dat onoise_spectrum

* HOLD
* ED_SAMPLE falls at 100 ns with the tone off, and the held outputs move on leakage alone.
alterparam sample_level = 1
reset
tran 10n 20.2u 0 10n
wrdata reading_noise.hold.dat v(ved) v(vedref)
.endc

.end
