// Real-number model of the crestsense LNA with its current sensor and envelope detector.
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
  parameter real TAU_ED_NS = 20.0,

  parameter real STEP_NS = 1.0
) (
  input  real source_emf,              // board signal, V peak EMF from 50 ohm
  input  real tone_emf,                // TONE drive, V peak EMF from 50 ohm
  input  real iref,                    // A
  output real rfin,
  output real rfout,
  output real gain_db,
  output real supply_current,
  output real vcs,
  output real ved
);
  import crestsense_law::*;

  real board_part, tone_part;
  real vcs_final, ved_final;

  // STATIC PART
  // The tone and a received signal differ in frequency, so they add by power.
  always @* begin
    board_part = H_SOURCE * source_emf;
    tone_part = H_TONE * tone_emf;
    rfin = (board_part * board_part + tone_part * tone_part) ** 0.5;
    rfout = amplify(rfin, GAIN_DB, OUT_SAT, SHARPNESS);
    gain_db = rfin > 0.0 ? 20.0 * $log10(rfout / rfin) : GAIN_DB;
    supply_current = I_PER_IREF * iref + I_OFFSET + I_RF * rfin * rfin;
    vcs_final = VCS_SLOPE * supply_current + VCS_OFFSET;
    ved_final = VED_ZERO + detect(rfout, VED_SLOPE, VED_KNEE);
  end

  // SETTLING
  initial begin
    vcs = 0.0;
    ved = 0.0;
  end

  always #(STEP_NS) begin
    vcs = vcs + (vcs_final - vcs) * (1.0 - $exp(-STEP_NS / TAU_CS_NS));
    ved = ved + (ved_final - ved) * (1.0 - $exp(-STEP_NS / TAU_ED_NS));
  end

endmodule
