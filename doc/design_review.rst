Design review
=============

The plan was read against the specification before design work began, in passes on ordinary
operation, on limits and mode changes, and on the budgets. Each finding below was worked as a
concrete failing case. A second reading, after the first circuit had landed, added the cases 12 to 19, and the self-test
work added 20 to 23. A third reading, after the drawn core and the self-test had landed, added 24
to 35, a fourth, after the honest RF figures had landed, added 36 to 44, a failing
healthy part added 45, and noisy readings 46. The last column
names the bench or test that covers each finding, and whether that check is built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - RFOUT clips at -25 dBm at slow_hot: Ld tuned against 0.2 pF alone (17 to 21 nH) drops
       0.16 to 0.2 V at DC and gives 28 to 30 dB of pad gain, so RFOUT would need 0.4 V of
       downswing where 0.2 to 0.3 V is left.
     - serious
     - Ld is 5 nH (46 mV of DC drop), the tank is loaded to about 200 ohm by an rppd shunt and a
       cmim trim, both returned to VDDL.
     - ved_step prints ``rfout_peak_m30_v``, ``rfout_peak_m25_v`` and the downswing margins;
       top_tran at every corner.
   * - 2
     - The noise figure reads about 0.25 dB low when the source resistor is written ``temp=16.85``,
       because ngspice then takes it as 317 K at any circuit temperature.
     - serious
     - Each corner carries ``source_dtemp`` and the source is written ``dtemp={source_dtemp}``.
     - tests/noise.test: 3.75 dB at 125 C with the slow_hot corner's ``source_dtemp``, 3.53 dB with
       ``temp=16.85``.
   * - 3
     - The self-test compares the Ved rise from tone off to -30 dBm, while the only Ved figure was
       the -35 to -25 dBm rise, so windows taken from it flag good parts.
     - serious
     - ved_step runs tone off, -35, -30 and -25 dBm and prints ``tone_rise_mv``, ``vcs_off_v`` and
       ``vcs_on_v``. The windows are to be derived from those figures alone.
     - tone_step at every corner and crossing; ``make windows`` derives the windows from its
       figures alone (doc/windows.md, rtl/bist_windows.svh).
   * - 4
     - The fault coverage figure is inflated or capped: a gate-drain short on the diode Mb is no
       fault, and an open at Mb's drain drives an ideal current source into no path.
     - serious
     - 100 Mohm opens and 1 ohm shorts, IREF and IBIAS fed through PMOS mirrors from VDD in every
       bench, null faults listed as untestable, failed runs printed as misses.
     - The faults bench (bist/faults.tcl, tt, schematic) lists 2 untestable faults and prints each
       of the 69 injected ones as caught or missed, failed runs and nodes beyond VDD + 0.5 V as
       misses; tests/faults.test.
   * - 5
     - A 10 pF Cdec is 6.5 ohm at 2.44 GHz against the 10 ohm Rs, so the tank's RF current leaves
       through the VDD pin and 10 to 60 mV of ripple reaches the sensor input.
     - moderate
     - Cdec of 58 pF of cmim, matched rppd and cmim low-passes on both amplifier inputs, trim and
       shunt returned to VDDL.
     - ved_step ``vcs_off_v`` against ``vcs_on_v``.
   * - 6
     - A common-gate sensor input draws its branch current from node A and bends the transfer by
       more than 2 % of full scale at slow_cold.
     - moderate
     - The first stage is a folded NMOS pair with gate inputs only.
     - isense_dc at every corner with 30 mismatch samples.
   * - 7
     - A 1 kohm mixer model to VSS draws about 1 mA through Ld and Rs, so Vcs reads 17 % high and
       power counts 1.2 mW burnt in the bench.
     - moderate
     - The mixer model is returned through a 10 pF bench DC block.
     - bench/board.sp; isense_dc and top_tran power.
   * - 8
     - With 150 fF at the pad the input real part falls to 27 ohm, and S11 reaches -9.7 dB at the
       band edges at slow_hot.
     - moderate
     - The match is made at the board side of Lg with the pad load in place. The gate branch is
       71 - j115 ohm at tt.
     - lna_ac ``s11_db`` at every corner.
   * - 9
     - An IIP3 of -12 dBm needs a P1dB near -22 dBm, 0.45 to 0.7 V at RFOUT, against 0.3 to
       0.45 V of downswing.
     - moderate
     - The budget expects about -17 dBm. The stretch row stays at -12 dBm and no gain margin is
       traded for it.
     - The model bench's ``iip3_dbm`` at every corner, -4.1 to -7.8 dBm over the corners and
       crossings on the extraction, beside ``p1db_dbm`` (-13 to -16 dBm).
   * - 10
     - Node A's pole moves with the copy transistor's gm, so a margin taken at nominal current
       falls near 52 deg at 150 %.
     - moderate
     - isense_loop runs at 50, 100 and 150 % of the LNA current and reports the worst margin.
     - isense_loop ``pm_deg`` at every corner.
   * - 11
     - A controller that converts one clock after the tone switches passes a static model, an ADC
       still holding the other channel is read, and a silent ADC hangs the controller.
     - moderate
     - Settle wait, first conversion after a channel change discarded, ADC time-out with
       ``adc_error``, first-order lags in the model.
     - bist_tb: settle-time check on every case, stale first conversion from the ADC stand-in,
       silent ADC, start while busy, reset mid-test; the model's lags come from each corner's
       runs.
   * - 12
     - The LNA ran on the DC model of the MOS, which has no gate resistance, substrate network or
       non-quasi-static charge. With rfmode=1 the same circuit read 15.8 dB and 3.24 dB NF at tt
       against 18.0 dB and 1.08 dB.
     - serious
     - M1, M2 and the detector's follower run the RF model (rfmode=1) and are drawn as the kit's
       rfnmos cell, with 3 um fingers. The LNA was re-closed on it (Lg 7 nH, Mb at 1:73).
     - lna_ac at every corner; tests/rfmode.test reads the netlists that signoff simulates and
       fails on any transistor on an RF net without rfmode=1.
   * - 13
     - The self-test tone had no injection point. Driven from the board, -30 dBm gave 21.4 mV at
       RFIN, a 50 ohm generator at the pad gave 13.9 mV, and that generator's off-state 50 ohm
       cut board-driven levels to 6.5 mV.
     - serious
     - A TONE pin drives RFIN through Cinj (50 fF cmim), 250 mV peak from 50 ohm. Every LNA bench
       holds TONE at VSS through 50 ohm, and the match was re-made with Cinj in place.
     - tone_step (tone_rise_mv, vcs_off_v, vcs_on_v); lna_ac with Cinj and the off-state load.
   * - 14
     - Windows taken over the four corners miss the crossings. A ved_step run at ss, 1.14 V and
       125 C with fast passives gave Vcs of 0.353 V against 0.419 V at slow_hot.
     - serious
     - The windows are to be derived over the corners, the crossings, the tone's +-1.5 dB, a 2:1
       board VSWR and 30 mismatch samples, with the ADC tolerance as guard band.
     - ``make crossings`` (doc/crossings.md) runs each block's shortest benches there.
       ``make windows`` takes the windows over the corners, crossings, tone level, VSWR and
       mismatch; bist_tb runs a healthy part at each corner's and crossing's model parameters.
   * - 15
     - The ADC's full scale was undefined: 0.4 V of Vcs reads code 341 at 1.2 V full scale and 410
       at 1.0 V.
     - moderate
     - 10 bits, 1.0 V bandgap-referred full scale (+-1 %), INL within +-2 LSB, codes
       round(V / 1.0 V * 1024), stated with the pins in the README.
     - bist_tb's ADC stand-in (gain error of +1 % and -1 %, INL of +-2 LSB); the windows'
       guard band in bist/windows.tcl, tests/windows.test.
   * - 16
     - On the RF model the gain at slow_hot had 0.07 dB left before extraction.
     - serious
     - Re-closed on the RF model, the schematic reads 16.1 dB at slow_hot with a 220 ohm tank
       (460 ohm shunt). Tanks of 250 and 265 ohm were tried: the extraction reads about 1 dB more
       gain than the schematic, and both put M2 out of saturation at -25 dBm there (doc/notes).
     - lna_ac at every corner on the extraction (signed off) and the schematic; ved_step
       (rfout_peak and downswing figures) at every corner. At three crossings (ff hot at 1.14 V,
       fs hot) the -25 dBm margin is negative by up to 49 mV (doc/crossings.md); at -30 dBm it
       is 95 mV or more. Left as it is, because a lower gain would take the schematic below
       16 dB at slow_hot.
   * - 17
     - 7 um fingers break the NF budget and the RF cell's 1 to 6 um range.
     - serious
     - 3 um fingers, 40 to an RF cell.
     - lna_ac at every corner; LVS of the drawn lna (crestsense_drawn).
   * - 18
     - Shared diffusion between M1 and M2 cannot be drawn with the RF cell.
     - serious
     - M1 and M2 are two rfnmos cells each, in the PCell's own ptap ring, joined by a short
       metal link whose capacitance the extraction carries.
     - LVS of the drawn lna (crestsense_drawn).
   * - 19
     - A received signal during the test makes the verdict wrong: a burst that starts between the
       tone-off and tone-on readings moves Ved by the whole tone rise.
     - serious
     - Off, on and off readings, accepted only when the two tone-off readings agree within the
       guard band, retried, then reported as inconclusive, never detuned.
     - bist_tb cases with a steady, a starting, a stopping and a toggling interferer, strong
       (-20 dBm) and weak (-35 dBm). A tone-off Ved above the quiet limit is inconclusive as well,
       because a steady -20 dBm signal compresses the LNA and shrinks the tone rise.

   * - 20
     - The windows hold every healthy part with the worst tone level, board and mismatch stacked on
       the worst crossing. With Cinj at 50 fF and the board at two real loads the least tone rise
       was 16.9 mV (12 codes), and a part with 10 dB less gain passed at slow_cold. With Cinj cut
       to 30 fF for the tone's worst case (row 33) and the board at eight phases of the 2:1 circle,
       the least rise is 6.4 mV (1 code), and the 10 dB loss passes at every corner and crossing.
       On the 5 ps runs (row 36) it is 7.2 mV (2 codes), and the 10 dB loss still passes.
     - serious
     - None within the single rise window. The tone level and the board move the rise by more than
       a 10 dB loss does, so a reference for the tone at the part is needed (rows 25 and 32).
     - bist_tb keeps the detuned case of every corner and crossing, and the detuned part after a
       strong interferer stops, as listed misses, printed on every run.
   * - 21
     - A burst that covers only the tone-on reading leaves both tone-off readings quiet, so a
       detuned part can read as a pass.
     - moderate
     - None yet. It needs an upper window on the rise, which the controller does not have.
     - bist_tb case detuned_burst_on_tone, printed and not counted.
   * - 22
     - Faults that raise the rise (a shorted source coil, a shorted Cinj) pass for the same reason,
       and so do opens at one of two parallel RF cells, opens at a bulk or a bypass capacitor and
       shorts across the ideal supply, which leave Vcs and the rise inside the windows.
     - moderate
     - None; the stretch row for fault coverage (90 %) stays unmet at 60.9 % and is listed.
     - The faults bench names every miss.
   * - 23
     - A compression law fitted with a free exponent settled near 1.5 and left the two-tone
       intercept with no cubic term, moving it from -7 to +11 dBm over the crossings.
     - moderate
     - The exponent was held at 1 at first. The law is now fitted up to the 1 dB point with a free
       exponent and its limit below RFOUT's DC level, and an AM-PM term fitted to the transistors'
       two-tone gives the intercept (row 29, doc/notes/model-compression-law.md).
     - The model bench at every corner; tests/model.test.
   * - 24
     - The signed-off RF figures rest on signoff's finger-by-finger RF cells. The model adds its
       40 ohm gate resistance once a device, so M1's 20.5 ohm reads as 1.0 ohm. Rejoined, slow_hot
       reads 16.37 dB, 2.29 dB NF and -9.1 dB S11 (signed off: 17.45, 1.49, -12.5), and
       ss_fastpass_hot 15.12 dB and -7.6 dB.
     - serious
     - ``make rejoin`` joins each RF cell of Magic's extraction back into its schematic device and
       both configurations name the result as the cells' extracted netlist. The LNA is re-centred
       on it (Lg 7.5 nH, trim 20.2 um, a shunt of rsil and rppd whose temperature slope holds the
       gain flat).
     - Every lna_ac row in CI; ``make crossings``; tests/rejoin.test.
   * - 25
     - The self-test passes amplifiers that have lost 3 to 7 dB, because a single rise threshold
       must hold the least healthy part with every stress stacked.
     - serious
     - refdet on the tone; the controller judges the ratio of the two amplified rises by a lower and
       an upper bound, in production mode against population windows and in field mode against the
       part's own stored reading. Every chip fault of the parametric set that loses 4 dB is flagged in
       production and every one that loses 3 dB in the field, at the four corners.
     - ``make detune`` (doc/detune.md) at tt, slow_cold, slow_hot and fast_cold in both modes, with
       each loss beside its verdict; bist_tb parts 4 dB and 3 dB low at every corner and crossing.
   * - 26
     - The board's 2:1 VSWR was sampled at two real loads, which miss the worst phase.
     - moderate
     - tone_step takes a reflection phase on the 2:1 circle; the windows run eight phases, and the
       no_reference window spans them.
     - ``make windows``, whose doc/windows.md prints the VSWR change that trips the field at each
       phase; bist_tb readings stored at the circle's high and low phases.
   * - 27
     - The ADC was modelled as a fixed 2 pF. A 2 pF switched onto VCS from VSS reads 115 mV low
       after 50 ns.
     - serious
     - The ADC's track capacitor is switched in every bench (bench/adc.sp), from VSS and from the
       other channel, and tone_step prints the error at 200 ns. VCS is driven from a lower output
       resistance.
     - tone_step ``settle_vcs_mv`` and ``settle_ved_mv`` at every corner.
   * - 28
     - The Vcs windows covered about 2 sigma of mismatch. The main source was Mb, one 3.3 by
       0.13 um finger at 1:73 (LNA current sigma 5 to 6.5 %).
     - serious
     - Mb is six interdigitated fingers at 1:12 from IREF 600 uA (sigma 2.9 % on the schematic,
       2.3 % on the extraction). Every window that carries mismatch takes 4.5 sigma of its fixed-seed
       samples' fitted normal, never their extremes.
     - ``make windows``: doc/windows.md prints sigma and each limit's distance from the nearest
       healthy extreme (4.6 to 8.3 sigma); tests/windows.test.
   * - 29
     - The IIP3 came from a compression law that no transistor follows, holding RFOUT at twice the
       supply.
     - moderate
     - A transistor two-tone at -25 dBm per tone runs in the model bench at every corner, and the
       model fits its third-order term to it with its output limit below the supply.
     - model bench ``iip3_transistor_dbm`` and ``iip3_dbm``; tests/model.test.
   * - 30
     - A broken detector or tone path reads as a detuned amplifier.
     - moderate
     - The reference detector is built (refdet, a second envdet on TONE through Cc and Cdivide), so
       the tone's own rise is measured beside RFOUT's. The controller's no_tone decision on it is
       the next work.
     - tone_step ``ref_rise_mv`` and ``ref_amp_rise_codes`` at every corner; no_tone in bist_tb is
       not built yet.
   * - 31
     - 16 dB at every crossing and M2 saturated at -25 dBm cannot both hold with a 1.7 dB gain
       spread and 105 mV of supply drop.
     - serious
     - The spread is cut to about 1 dB: the shunt's positive temperature slope cancels the fall of
       gm with temperature. Saturation at -25 dBm holds at the four corners, and the crossings print
       it.
     - ved_step downswing margins at every corner; doc/crossings.md.
   * - 32
     - Population windows cannot reach a 4 dB threshold, since injection times gain spans 3.5 dB.
     - serious
     - The ADC's difference error of +-1.5 LSB is the guard band; production windows on the ratio of
       the amplified rises (codes 160 to 316); field windows against the part's stored reading
       (-2.64 / +1.66 dB). The production threshold is 1.1 to 1.7 dB at the four corners and every
       chip fault that loses 4 dB is flagged.
     - ``make detune`` prints the smallest loss each mode flags and the largest it passes at each
       corner; ``make windows``.
   * - 33
     - The tone overdrives the output at its worst case (+1.5 dB and the worst phase of the 2:1
       circle), 92 mV below M2's edge at ff_slowpass_hot.
     - serious
     - tone_step prints M2's margin and the follower's current margin, run at the tone's worst
       case at every corner and crossing; Cinj is sized for them.
     - tone_step ``m2_margin_v`` and ``follower_margin_pct``; doc/crossings.md.
   * - 34
     - A goal on a command bench cannot gate, and tone_step, the model and the windows would still
       run on the finger-split netlist.
     - serious
     - The cells' ``extracted`` key names the rejoined netlist, so every row runs on it.
     - Both configurations in CI.
   * - 35
     - no_tone cannot cover a missing Cinj or an open in the RFOUT detector, since refdet takes the
       tone ahead of Cinj.
     - moderate
     - refdet's input REFIN is biased from VDDL through Rref (10 kohm, no DC current), so its gate
       sits at VDDL, within Ld's drop of RFOUT's DC. The datasheet states that a missing Cinj or an
       open RFOUT detector leaves the reference rise normal and reads as a fault of the LNA. no_tone
       itself comes with the controller's ratio work.
     - tone_step ``ref_follower_margin_pct`` at every corner and row ``tone_worst_ref_follower``;
       the bist_tb and parametric cases are not built yet.
   * - 36
     - Gear at a 20 ps step damps the Q-10 tanks, so every transient read 0.7 dB low: tone_step at
       tt read 0.160 V at RFOUT and a 28.1 mV rise against 0.175 V and 34.3 mV at 5 ps, and
       ved_step at fast_cold lost M2's saturation at -25 dBm (-6.5 mV) once the step was 5 ps.
     - serious
     - Every deck that carries a tank runs at 5 ps and prints ``gain_vs_ac_db``, its small-signal
       transient gain less a one-point AC analysis of the same deck, which reads lna_ac's gain at
       the same corner. tone_step, ved_step and the model bench were shortened to pay for it, and
       top_tran runs to 600 ns so that M1's gate has settled. M2's gate moved from VDD to VDDL, so
       the sense resistor's drop no longer comes off RFOUT's downswing (+47 mV at fast_cold,
       -25 dBm). At -25 dBm two crossings still dip below the edge (ff_lowsupply_hot -19.5 mV,
       ff_slowpass_hot -2.8 mV), printed in doc/crossings.md.
     - Rows ``ved_step_tank``, ``tone_step_tank``, ``top_tran_tank``, ``model_tank``,
       ``m2_saturated``, ``tone_worst_m2`` and ``tone_worst_follower`` of signoff/crestsense.toml
       at every corner; doc/crossings.md at every corner and crossing.
   * - 37
     - Field mode cannot reach its aim, because refdet sits ahead of Cinj and cannot see the board:
       around the 2:1 circle the tone at RFOUT spans 6.3 dB.
     - serious
     - The field reading is stored in the application with the part's own antenna fitted, and the
       field windows hold temperature, supply and tone level. A later change of the antenna's
       impedance reads as detuned; the datasheet prints the VSWR change that trips it at eight
       phases, against a reading stored at 50 ohm and at 315 deg.
     - ``make windows`` (field set and the VSWR table); ``make detune`` in field mode; bist_tb field
       cases at every corner and crossing and with readings stored at the circle's high and low
       phases.
   * - 38
     - A steady in-band signal within 8 MHz of the tone beats with it on Ved while both tone-off
       readings agree, so the off-on-off check accepts a wrong rise.
     - serious
     - Four pairs of tone-on VED conversions, the mean judged, inconclusive when the pair means
       spread beyond the guard band of 3 codes; the model gives the received signal an amplitude and a
       beat against the tone, with the tone's phase.
     - bist_tb at 1 and 5 MHz offset at -50 and -40 dBm, each with a healthy and a 6 dB low part: no
       low part passes, and one healthy part at slow_hot (-40 dBm, 0 Hz in phase) is a listed miss.
   * - 39
     - The model's gain row was judged on the levels it was fitted on, and its sensor outputs on
       nothing.
     - moderate
     - The fit takes alternate level runs and ``gain_err_db`` is judged on the others; the highest
       level up to the 1 dB point is always fitted, so no level is judged on the law's
       extrapolation. The model bench runs the model's own tone step in Icarus and prints
       ``model_rise_err_pct``, its tone rise and Vcs against tone_step at the same corner.
     - Row ``model_rise`` (5 % or less) of signoff/crestsense.toml at every corner;
       tests/model.test.
   * - 40
     - crestsense58: the HBT mirror's base current across Rb halves the LNA current and spreads it
       by +-22 % over the corners.
     - serious
     - To be built with the 5.8 GHz stage: the same drop in Qb's base path or a beta helper.
     - Not built yet.
   * - 41
     - crestsense58: no larger sink lets the detector's follower track 0.30 V at 5.8 GHz.
     - serious
     - To be built with the 5.8 GHz stage: shorter sink fingers or a cmim divider ahead of refdet.
     - Not built yet.
   * - 42
     - A slow beat (another oscillator within 100 kHz of the tone) passes the spread check.
     - serious
     - tone_phase inverts the tone on the second conversion of each pair, so the beat's cross term
       changes sign within a pair; the mean and the spread of the pairs are judged.
     - bist_tb at 0 Hz (in phase and in quadrature), 20 and 95 kHz at -50 and -40 dBm, with a healthy
       and a 6 dB low part; tests/bist.test.
   * - 43
     - Field mode cannot resolve 3 dB on the low half of the circle, where the rise is a few codes.
     - serious
     - Each detector leaf ends in a difference stage: a switched-capacitor amplifier of gain 7.8
       that samples the tone-off level on 1 pF while ED_SAMPLE is high and then puts the change on
       a pedestal near 0.15 V. It settles within 0.04 mV into the ADC's switched 2 pF in 200 ns and
       draws 0.13 mW or less from its own supply pin. Its offset and charge injection are printed.
     - Rows ``settle_ved``, ``settle_vedref``, ``adc_share`` (0.5 dB) and ``full_scale`` of
       signoff/crestsense.toml at every corner, ``difference_stage_power`` of
       signoff/crestsense_drawn.toml; tone_step ``amp_rise_codes``, ``rise_ratio``,
       ``ds_offset_mv`` and ``ds_injection_mv``; doc/windows.md for the least healthy rise.
   * - 44
     - A stored reading that is zero, stale or never judged makes every healthy part detuned, or
       keeps a board fault as the reference.
     - serious
     - own_valid marks a stored reading and codes 0 and 1023 are never valid. Without one the
       controller reports no_reference and judges against the production window widened by the 2:1
       circle's span, and sets store_ok only on a pass there, so end of line refuses a reading outside
       it.
     - bist_tb with own_ratio at 0, at 1023, stale and not valid, and end-of-line readings 12 dB low
       and 9 dB high, both refused.
   * - 45
     - Healthy parts at ss, -40 C, 1.26 V read above the production window, whose span omitted the
       field runs.
     - serious
     - The span takes every healthy run, each end with its own crossing's tone and mismatch.
     - ``ratio_spread_high``, signoff/crestsense_spread.toml.
   * - 46
     - Reading noise of 2.2 to 2.7 mV left 3 to 27 % of quiet healthy self-tests inconclusive.
     - moderate
     - RBIAS and CBIAS filter the detector's bias (1.2 to 1.4 mV); guard band and windows take the
       noise.
     - ``reading_noise_ved``, ``reading_noise_vedref``, ``quiet_verdict``.

Also confirmed: DRC, LVS and extraction run only in a configuration of kind analog, so the drawn
leaves get their own configuration (crestsense_drawn) with its own locked limits when the layout
lands.
