// Power sweep, two-tone envelope and tone step of crestsense_model, with the fitted parameters of one corner.
`timescale 1ns/1ps

module model_sweep;
  import crestsense_law::*;

  `include "model_params.svh"

  real source_emf, tone_emf, iref;
  logic ed_sample;
  real rfin, rfout, gain_db, supply_current, vcs, ved, refraw, ved_amplified, vedref;

  crestsense_model #(
    .H_SOURCE(H_SOURCE), .H_TONE(H_TONE), .H_REF(H_REF),
    .GAIN_DB(GAIN_DB), .OUT_SAT(OUT_SAT), .SHARPNESS(SHARPNESS),
    .I_PER_IREF(I_PER_IREF), .I_OFFSET(I_OFFSET), .I_RF(I_RF),
    .VCS_SLOPE(VCS_SLOPE), .VCS_OFFSET(VCS_OFFSET), .TAU_CS_NS(TAU_CS_NS),
    .VED_ZERO(VED_ZERO), .VED_SLOPE(VED_SLOPE), .VED_KNEE(VED_KNEE), .TAU_ED_NS(TAU_ED_NS),
    .DS_GAIN(DS_GAIN), .PEDESTAL(PEDESTAL), .REF_SLOPE(REF_SLOPE), .REF_KNEE(REF_KNEE)
  ) model (
    .source_emf(source_emf), .tone_emf(tone_emf), .iref(iref), .ed_sample(ed_sample),
    .rfin(rfin), .rfout(rfout), .gain_db(gain_db),
    .supply_current(supply_current), .vcs(vcs), .ved(ved),
    .refraw(refraw), .ved_amplified(ved_amplified), .vedref(vedref)
  );

  string levels_path, sweep_path, envelope_path, step_path;
  real tone_amplitude, tone_on_emf, settle_ns;
  int samples;
  int levels, sweep, envelope, step, count;
  real dbm, envelope_in, envelope_out, lag;

  initial begin
    if (!$value$plusargs("levels=%s", levels_path) || !$value$plusargs("sweep=%s", sweep_path) ||
        !$value$plusargs("envelope=%s", envelope_path) || !$value$plusargs("tone_amplitude=%f", tone_amplitude) ||
        !$value$plusargs("samples=%d", samples) || !$value$plusargs("tone_step=%s", step_path) ||
        !$value$plusargs("tone_emf=%f", tone_on_emf)) begin
      $display("model_sweep: +levels, +sweep, +envelope, +tone_amplitude, +samples, +tone_step and +tone_emf are needed");
      $fatal(1);
    end
    source_emf = 0.0;
    tone_emf = 0.0;
    iref = 600e-6;
    ed_sample = 1'b1;

    // POWER SWEEP
    levels = $fopen(levels_path, "r");
    sweep = $fopen(sweep_path, "w");
    if (levels == 0 || sweep == 0) begin
      $display("model_sweep: cannot open %s or %s", levels_path, sweep_path);
      $fatal(1);
    end
    $fdisplay(sweep, "dbm rfin rfout gain_db");
    while ($fscanf(levels, "%f", dbm) == 1) begin
      source_emf = 2.0 * (0.1 * 10.0 ** (dbm / 10.0)) ** 0.5;
      #1;
      $fdisplay(sweep, "%.3f %.9e %.9e %.9e", dbm, rfin, rfout, gain_db);
    end
    $fclose(levels);
    $fclose(sweep);

    // TWO-TONE ENVELOPE
    // Two equal tones of amplitude A beat as 2A cos(2 pi fm t). One period is sampled evenly, and
    // the output is written as its in-phase and quadrature parts.
    envelope = $fopen(envelope_path, "w");
    if (envelope == 0) begin
      $display("model_sweep: cannot open %s", envelope_path);
      $fatal(1);
    end
    $fdisplay(envelope, "phase rfin rfout_i rfout_q");
    for (count = 0; count < samples; count++) begin
      envelope_in = 2.0 * tone_amplitude * $cos(2.0 * 3.14159265358979 * count / samples);
      envelope_out = amplify(envelope_in, GAIN_DB, OUT_SAT, SHARPNESS);
      lag = phase_lag(envelope_in, AM_PM);
      $fdisplay(envelope, "%.9e %.12e %.12e %.12e", 1.0 * count / samples, envelope_in,
                envelope_out * $cos(lag), -envelope_out * $sin(lag));
    end
    $fclose(envelope);

    // TONE STEP
    // The board source off, the tone from 0 to its EMF, with ED_SAMPLE dropped before the tone as
    // the controller does. Each state is read after 20 time constants of the slower lag.
    step = $fopen(step_path, "w");
    if (step == 0) begin
      $display("model_sweep: cannot open %s", step_path);
      $fatal(1);
    end
    settle_ns = 20.0 * (TAU_CS_NS > TAU_ED_NS ? TAU_CS_NS : TAU_ED_NS);
    $fdisplay(step, "tone_emf vcs ved refraw ved_amplified vedref");
    source_emf = 0.0;
    tone_emf = 0.0;
    #(settle_ns);
    ed_sample = 1'b0;
    #1;
    $fdisplay(step, "%.9e %.12e %.12e %.12e %.12e %.12e", tone_emf, vcs, ved, refraw, ved_amplified, vedref);
    tone_emf = tone_on_emf;
    #(settle_ns);
    $fdisplay(step, "%.9e %.12e %.12e %.12e %.12e %.12e", tone_emf, vcs, ved, refraw, ved_amplified, vedref);
    $fclose(step);
    $finish;
  end

endmodule
