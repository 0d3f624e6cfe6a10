// The model of one case of model/cases.svh, for `include "cases.svh". The module that includes it
// declares CASE_INDEX, the shifts and scales (GAIN_FORCED, FORCED_GAIN_DB, GAIN_SHIFT_DB,
// CURRENT_SCALE, OFFSET_SCALE, DETECTOR_SCALE, REFERENCE_SCALE), the model's inputs and outputs, and
// case_name and slowest_lag_ns, which the case sets.
`define BIST_CASE(index, name, h_source, h_tone, gain, out_sat, sharpness, i_per_iref, i_offset, i_rf, vcs_slope, vcs_offset, tau_cs, ved_zero, ved_slope, ved_knee, tau_ed, h_ref, ds_gain, pedestal, ref_slope, ref_knee) \
  if (CASE_INDEX == index) begin \
    crestsense_model #( \
      .H_SOURCE(h_source), .H_TONE(h_tone), .H_REF(h_ref), \
      .GAIN_DB(GAIN_FORCED ? FORCED_GAIN_DB : gain + GAIN_SHIFT_DB), \
      .OUT_SAT(out_sat), .SHARPNESS(sharpness), \
      .I_PER_IREF(i_per_iref * CURRENT_SCALE), .I_OFFSET(i_offset * OFFSET_SCALE), .I_RF(i_rf), \
      .VCS_SLOPE(vcs_slope), .VCS_OFFSET(vcs_offset), .TAU_CS_NS(tau_cs), \
      .VED_ZERO(ved_zero), .VED_SLOPE(ved_slope * DETECTOR_SCALE), .VED_KNEE(ved_knee), .TAU_ED_NS(tau_ed), \
      .DS_GAIN(ds_gain), .PEDESTAL(pedestal), .REF_SLOPE(ref_slope * REFERENCE_SCALE), .REF_KNEE(ref_knee), \
      .STEP_NS(MODEL_STEP_NS) \
    ) model ( \
      .source_emf(source_emf), .source_offset_hz(source_offset_hz), .source_phase(source_phase), \
      .tone_emf(tone_emf), .tone_phase(tone_phase), .iref(600e-6), .ed_sample(ed_sample), \
      .rfin(rfin), .rfout(rfout), .gain_db(gain_db), .supply_current(supply_current), \
      .vcs(vcs), .ved(vedraw), .refraw(refraw), .ved_amplified(ved), .vedref(vedref)); \
    initial begin \
      case_name = name; \
      slowest_lag_ns = tau_cs > tau_ed ? tau_cs : tau_ed; \
    end \
  end
