# crestsense

crestsense is a 2.4 GHz low-noise amplifier hard IP for IHP SG13G2 with built-in self-test. It is an
inductively degenerated cascode LNA in sg13_lv MOS at 1.2 V that drives a mixer input, and it carries
two sensors that let a radio chip check its receive path at power-up and in the field without an RF
tester. Vcs comes from a high-side current sensor on the LNA supply, and Ved comes from an envelope
detector on the output. Both are low-frequency voltages for the chip's housekeeping ADC, and together
they flag a dead or detuned amplifier. The self-test tone comes from the radio itself through the TONE
pin, so the check works with the antenna connected.

```
 board                          | crestsense
 50 ohm -- Lg (off-chip, Q 20) -- RFIN --Cblk--+-- M1 --- M2 --+-- RFOUT --> mixer (100 fF || 1 kohm)
                                pad  |         |   |      |    |      \--> envdet --> VED
                        TONE --Cinj--+  Rb -- Mb  Ls (Q 10)  Ld (Q 10) to VDDL
                                               |   to VSS
                                             IREF
 VDD --+-- Rs (rppd, 10 ohm) -- VDDL --+-- Cdec (cmim, 59 pF) -- VSS
       |                               +-- RC -- amp(+)
       +-- R1 -- A -- RC -- amp(-)        amp out -- gate of Mp
                 A -- Mp -- VCS -- Rout -- VSS            Vcs = I_LNA * Rs * Rout / R1
```

M1, M2 and the detector's input follower are the kit's RF transistors. They run the RF model
(rfmode=1) in every simulation and are drawn as the rfnmos cell, with 3 um fingers. Every bias comes
from the reference currents IREF (the LNA) or IBIAS (both sensors), so no block is self-biased and no
block needs a start-up circuit.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF input pad; the off-chip gate coil Lg (7 nH) lands here |
| TONE | input | the radio's 2.44 GHz test tone, 250 mV peak from 50 ohm when on, held at VSS through 50 ohm when off |
| RFOUT | output | LNA output node, drives the mixer input |
| VDD, VSS | supply | 1.2 V (1.14 to 1.26 V), ground |
| IREF | input | LNA bias reference, 100 uA sunk |
| IBIAS | input | sensor bias reference, 10 uA sunk |
| VCS | output | current-sensor voltage, 0.2 to 0.6 V over 50 to 150 % of the 6 mA LNA current, into 2 pF |
| VED | output | envelope-detector voltage, into 2 pF |

## Test tone and ADC

The tone enters RFIN through Cinj, a 50 fF cmim whose 1.3 kohm at 2.44 GHz makes it a current source
into the pad node, so its level hardly depends on the board. 250 mV at TONE puts about the same
signal on RFIN as -30 dBm from the board. The tone's level tolerance is +-1.5 dB, and the board may
present a 2:1 VSWR. With the tone off, Cinj and the driver's 50 ohm are part of the pad load, and
every LNA bench carries them. During a self-test about -30 dBm leaves through the antenna for a few
microseconds.

Vcs and Ved are read by the chip's housekeeping ADC: 10 bits, referred to the bandgap with a 1.0 V
full scale (+-1 %), INL within +-2 LSB, codes round(V / 1.0 V * 1024). A supply-referred ADC is not
supported.

## Blocks

| Block | File | Contents |
|---|---|---|
| lna | spice/lna.sp | M1 and the cascode M2 as two RF cells of 40 fingers each (6 mA), M2's gate on VDD with a cmim bypass, mirror Mb and Rb from IREF, Cblk at the pad, Cinj from TONE, rppd shunt and cmim trim on RFOUT returned to VDDL (a 220 ohm tank) |
| isense | spice/isense.sp | Rs (nine rppd segments), Cdec, two-stage Miller amplifier with a folded NMOS input pair, RC low-passes on both inputs, copy PMOS Mp, R1 and Rout from one rppd unit |
| envdet | spice/envdet.sp | RF source follower (7.6 fF on RFOUT), coupled NMOS rectifier, 20 ns RC low-pass |
| coil | spice/coil.sp | lumped L in series with R = 2 pi 2.44 GHz L / Q |
| crestsense | spice/crestsense.sp | the three blocks with Ls = 1.1 nH and Ld = 5 nH; the wiring of each block comes from its extraction |

The top is written as `crestsense_core`, which keeps the amplifier output (AOUT) and Mp's gate (PG)
apart, and `crestsense`, which ties them. Only the loop-gain bench uses the core.

## Layout

`make layout` runs one KLayout script a leaf (layout/lna.py, layout/isense.py, layout/envdet.py, with
the shared routines in layout/common.py). Each places the kit's SG13_dev cells and wires them into a
leaf cell with its ports labelled on metal, and writes build/layout/CELL.gds. The coils stay lumped
and the top is not drawn.

| Leaf | Area | Matching and placement |
|---|---|---|
| lna | 18,516 um2 | M1 and M2 as four rfnmos cells, each in the ptap ring the cell draws, no shared diffusion; M1's source plates run straight to the SOURCE port; tank parts return to VDDL |
| isense | 57,593 um2 | input pair in common centroid (gates A L L A A L L A), R1 and Rout from one 25-unit rppd array with a shorted dummy at each end, PMOS sources interleaved, the NMOS load mirror (one long gate each) side by side, Rs's nine segments side by side |
| envdet | 2,446 um2 | follower as an rfnmos cell, IBIAS mirrors with equal 2 um fingers in one orientation, BUFFER and GATE wiring under 17 fF |

![lna](doc/plots/lna.png)
![isense](doc/plots/isense.png)
![envdet](doc/plots/envdet.png)

signoff/crestsense_drawn.toml checks the three leaves alone: DRC, LVS and extraction, and one
short bench on each extracted leaf (lna_cell, isense_cell, envdet_cell). signoff/crestsense.toml
lists the same layouts, so every row of the whole circuit runs on the extracted leaves.

## Results

The signed-off figures come from one run of `signoff run signoff/crestsense.toml` on the extracted
leaves (capacitance only, coils lumped). The schematic column comes from
`signoff sim signoff/crestsense.toml lna_ac isense_dc isense_loop ved_step tone_step top_tran --schematic`
on the same sources, which carries no wire-load estimates. vcs_linearity holds at each corner over 30
fixed-seed mismatch samples, and the worst sample is given.

| Figure | Bench | Limit | Extraction, tt | Extraction, worst of four | Schematic, worst of four |
|---|---|---|---|---|---|
| Gain, pad to RFOUT at 2.44 GHz | lna_ac | 15 dB min | 17.66 dB | 17.29 dB (fast_cold) | 16.14 dB (slow_hot) |
| Noise figure at 2.44 GHz | lna_ac | 4.5 dB max | 1.10 dB | 1.49 dB (slow_hot) | 2.62 dB (slow_hot) |
| S11, 2.40 to 2.48 GHz | lna_ac | -7 dB max | -12.4 dB | -12.3 dB (fast_cold) | -13.0 dB (fast_cold) |
| Vcs linearity, 50 to 150 % | isense_dc | 2 % FS max | 0.003 % | 0.066 % (slow_hot) | 0.068 % (slow_hot) |
| Sensor loop phase margin, worst of 50/100/150 % | isense_loop | 60 deg min | 69.7 deg | 66.7 deg (fast_cold) | 71.3 deg (fast_cold) |
| Ved rise, -35 to -25 dBm | ved_step | 10 mV min | 74.4 mV | 62.9 mV (slow_hot) | 60.1 mV (slow_hot) |
| Transient gain from power-up, -30 dBm | top_tran | 15 dB min | 17.48 dB | 16.92 dB (slow_hot) | 15.56 dB (slow_hot) |
| Power, whole circuit with both references | top_tran | 11 mW max (tt) | 7.62 mW | | 7.61 mW (tt) |

The drawn leaves alone, from `signoff run signoff/crestsense_drawn.toml` (extraction, every corner):
DRC clean and LVS matched for all three, lna_cell gain 17.21 dB (fast_cold), isense_cell line error
0.019 % (slow_hot) and envdet_cell rise 69.2 mV (slow_hot), each the worst of four corners.

Note that the extraction reads about 1 dB more gain and 0.9 dB less NF than the schematic, although
both run the kit's RF model. signoff simulates an rfnmos cell finger by finger, and the model's fixed
gate resistance per device then falls 80 times for M1 (doc/notes/extraction-rf-fingers.md). We sign
off on the extraction and take the schematic as the cautious NF. The specification marks the Ved
rise as a schematic figure. signoff holds every row to the extraction once the leaves are listed, so
ved_rise is judged there, and the schematic figure beside it comes from the `--schematic` run.

The figures that the self-test windows will use come from tone_step, with the board terminated in
50 ohm and the tone at 250 mV on TONE. ved_step gives the RFOUT swing against M2's saturation edge
(VDD less Vth(M2), read from one M2 finger held at M2's terminal voltages outside the IP).

| Figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| Ved rise, tone off to on (extraction) | 56.9 mV | 75.1 mV | 53.0 mV | 50.0 mV |
| Vcs, tone off / on (extraction) | 0.4028 / 0.4044 V | 0.3921 / 0.3944 V | 0.4219 / 0.4234 V | 0.3866 / 0.3880 V |
| Ved rise, tone off to on (schematic) | 50.3 mV | 67.3 mV | 46.6 mV | 44.8 mV |
| RFOUT peak at -30 / -25 dBm (extraction) | 0.202 / 0.366 V | 0.210 / 0.390 V | 0.188 / 0.343 V | 0.200 / 0.359 V |
| RFOUT low point above the edge, -30 / -25 dBm (extraction) | 0.189 / 0.025 V | 0.242 / 0.063 V | 0.203 / 0.049 V | 0.166 / 0.009 V |

The crossings (slow transistors against fast passives, fast transistors hot at the low supply, fs
and sf at both temperature ends) are run by `make crossings` outside CI, and doc/crossings.md holds
the table with the commands that made it. Every row holds there on the extraction (gain 16.05 dB at
worst, S11 -10.9 dB, Ved rise 55.8 mV). At -25 dBm, though, RFOUT dips below M2's saturation edge by
up to 49 mV with fast NMOS hot at 1.14 V (ff_slowpass_hot, ff_lowsupply_hot) and at fs_hot. At
-30 dBm, the level of the self-test tone, the margin is 95 mV or more at every crossing.

The model, the pass windows, the fault campaign, the self-test controller and its flow, and the
datasheet are not built yet. signoff/pending lists each of them with its reason.

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that every failing item is on the pending list. crestsense_drawn passes;
  crestsense is open.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
- KLayout's Python module (`$PYTHON_EXE`, default `/opt/eda/bin/python3`) for the layout scripts,
  and Magic and Netgen, which signoff runs for LVS and extraction.
- Tcl 8.6 with tcltest (the measurements and the tests), GNU make and patch.

## Set-up

Run the main job, every bench once at the typical corner:

    make tt

Run the tests and the whole sign-off of every configuration in signoff/ (this is what CI runs):

    make check

`make layout` draws the three leaves into build/layout/. `make lna_ac CORNER=slow_hot` runs one bench
at one corner. `make crossings` runs the crossings and rewrites doc/crossings.md. Each run leaves its
deck, log and tables under build/signoff/.

## Tree

| Folder | Contents |
|---|---|
| spice/ | the blocks and the top |
| bench/ | ngspice decks, the board fixture, the measurements in Tcl (measure.tcl, post.tcl) and the crossings script |
| layout/ | the KLayout scripts that draw lna, isense and envdet |
| signoff/ | the configurations, the locked limits, the pending list, and the crossings configuration |
| tests/ | known-answer tests of the measurements, the RF-model netlist test, test decks in cases/, planted faults in faults/ |
| doc/ | design review, design notes, the crossings table, layout plots |
