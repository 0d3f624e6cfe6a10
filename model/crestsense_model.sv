// Real-number model of the crestsense LNA with its current sensor, envelope detector and reference detector.
`timescale 1ns/1ps

// LNA LAW
// Amplitudes are fundamental peaks at 2.44 GHz. The law is odd, so it also
// serves a signed two-tone envelope. The phase lag changes no amplitude, so
// the model below leaves it out and only a two-tone uses it.
package crestsense_law;

  function automatic real db_to_ratio(input real db);
    return 10.0 ** (db / 20.0);
  endfunction

  // Rapp compression of the output amplitude
  function automatic real amplify(input real rfin, input real gain_db,
                                  input real out_sat, input real sharpness);
    real linear, ratio;
    linear = db_to_ratio(gain_db) * rfin;
    if (linear < 0.0)
      return -amplify(-rfin, gain_db, out_sat, sharpness);
    ratio = linear / out_sat;
    // far above the limit the ratio's power would overflow, so it is taken the other way up
    if (ratio > 1.0)
      return out_sat / ((1.0 + ratio ** (-2.0 * sharpness)) ** (1.0 / (2.0 * sharpness)));
    return linear / ((1.0 + ratio ** (2.0 * sharpness)) ** (1.0 / (2.0 * sharpness)));
  endfunction

  // AM to PM conversion, radians of lag for am_pm in rad/V^2
  function automatic real phase_lag(input real rfin, input real am_pm);
    return am_pm * rfin * rfin;
  endfunction

  // detector law, square below the knee and linear above it
  function automatic real detect(input real rfout, input real slope, input real knee);
    return slope * ((rfout * rfout + knee * knee) ** 0.5 - knee);
  endfunction

endpackage

module crestsense_model #(
  // input network
  parameter real H_SOURCE = 1.0,       // RFIN amplitude per volt of board source EMF
  parameter real H_TONE = 0.085,       // RFIN amplitude per volt of TONE EMF
  parameter real H_REF = 0.7,          // REFIN amplitude per volt of TONE EMF

  // amplifier
  parameter real GAIN_DB = 17.0,       // small-signal gain, RFIN to RFOUT
  parameter real OUT_SAT = 0.3,        // RFOUT amplitude limit of the compression law
  parameter real SHARPNESS = 1.0,      // Rapp exponent
  parameter real I_PER_IREF = 60.0,    // LNA current against IREF
  parameter real I_OFFSET = 0.0,       // A
  parameter real I_RF = 0.0,           // A per V^2 of RFIN amplitude

  // current sensor
  parameter real VCS_SLOPE = 66.0,     // V/A
  parameter real VCS_OFFSET = 0.0,     // V
  parameter real TAU_CS_NS = 100.0,

  // envelope detector
  parameter real VED_ZERO = 0.3,       // V with no signal
  parameter real VED_SLOPE = 0.5,      // V per V of RFOUT amplitude above the knee
  parameter real VED_KNEE = 0.05,      // V of RFOUT amplitude
  parameter real TAU_ED_NS = 20.0,     // lag of the amplified outputs, shared by the raw levels

  // reference detector, idle at VED_ZERO
  parameter real REF_SLOPE = VED_SLOPE,
  parameter real REF_KNEE = VED_KNEE,

  // difference stages, one in each detector
  parameter real DS_GAIN = 7.7,        // V of output per V of raw change since the sample
  parameter real PEDESTAL = 0.15,      // V of output with no change

  parameter real STEP_NS = 1.0
) (
  input  real  source_emf,             // board signal, V peak EMF from 50 ohm
  input  real  source_offset_hz = 0.0, // board signal's frequency less the tone's
  input  real  source_phase = 0.0,     // board signal's phase against the tone at time 0, rad
  input  real  tone_emf,               // TONE drive, V peak EMF from 50 ohm
  input  logic tone_phase = 1'b0,      // the tone inverted while high
  input  real  iref,                   // A
  input  logic ed_sample = 1'b1,       // difference stages sample while high
  output real  rfin,
  output real  rfout,
  output real  gain_db,
  output real  supply_current,
  output real  vcs,
  output real  ved,                    // raw detector level, the VEDRAW pin
  output real  refraw,                 // refdet's raw level
  output real  ved_amplified,          // the VED pin
  output real  vedref                  // the VEDREF pin
);
  import crestsense_law::*;

  localparam real TWO_PI = 6.283185307179586;

  real board_part, tone_part, beat;
  real vcs_final, ved_final, refraw_final;
  real ved_held, refraw_held;

  // STATIC PART
  // RFIN's amplitude is the length of the tone's phasor plus the board signal's, which turns
  // against the tone by its offset frequency.
  always @* begin
    board_part = H_SOURCE * source_emf;
    tone_part = (tone_phase === 1'b1 ? -1.0 : 1.0) * H_TONE * tone_emf;
    rfin = ((tone_part + board_part * $cos(beat)) ** 2 + (board_part * $sin(beat)) ** 2) ** 0.5;
    rfout = amplify(rfin, GAIN_DB, OUT_SAT, SHARPNESS);
    gain_db = rfin > 0.0 ? 20.0 * $log10(rfout / rfin) : GAIN_DB;
    supply_current = I_PER_IREF * iref + I_OFFSET + I_RF * rfin * rfin;
    vcs_final = VCS_SLOPE * supply_current + VCS_OFFSET;
    ved_final = VED_ZERO + detect(rfout, VED_SLOPE, VED_KNEE);
    // refdet sees the tone alone, through its divider. Its law is its own, because at the tone
    // the two followers kick the shared IBIAS in nearly opposite phase.
    refraw_final = VED_ZERO + detect(H_REF * tone_emf, REF_SLOPE, REF_KNEE);
  end

  // BEAT
  // The phase advances with the sensors' step. A board signal that is absent or at the tone's own
  // frequency leaves it standing, and it is written again only when the signal changes.
  always begin
    beat = TWO_PI * source_offset_hz * 1.0e-9 * $realtime + source_phase;
    if (source_offset_hz == 0.0 || source_emf == 0.0)
      @(source_emf or source_offset_hz or source_phase);
    else
      #(STEP_NS);
  end

  // SETTLING
  initial begin
    vcs = 0.0;
    ved = 0.0;
    refraw = 0.0;
    ved_held = 0.0;
    refraw_held = 0.0;
  end

  always #(STEP_NS) begin
    vcs = vcs + (vcs_final - vcs) * (1.0 - $exp(-STEP_NS / TAU_CS_NS));
    ved = ved + (ved_final - ved) * (1.0 - $exp(-STEP_NS / TAU_ED_NS));
    refraw = refraw + (refraw_final - refraw) * (1.0 - $exp(-STEP_NS / TAU_ED_NS));
  end

  // DIFFERENCE STAGES
  // The outputs follow the settled raw levels, so they settle with TAU_ED_NS. An undriven
  // ed_sample counts as high, as an unconnected port does.
  always @(negedge ed_sample) begin
    ved_held = ved;
    refraw_held = refraw;
  end

  always @* begin
    if (ed_sample !== 1'b0) begin
      ved_amplified = PEDESTAL;
      vedref = PEDESTAL;
    end else begin
      ved_amplified = PEDESTAL + DS_GAIN * (ved - ved_held);
      vedref = PEDESTAL + DS_GAIN * (refraw - refraw_held);
    end
  end

endmodule
