`timescale 1ns/1ps

// FLAGS AND SCENARIOS
package bist_bench;

  localparam real CLOCK_NS = 50.0;            // housekeeping clock, 20 MHz

  // verdict bits
  localparam logic [5:0] PASS         = 6'b100000;
  localparam logic [5:0] DEAD         = 6'b010000;
  localparam logic [5:0] OVERCURRENT  = 6'b001000;
  localparam logic [5:0] DETUNED      = 6'b000100;
  localparam logic [5:0] INCONCLUSIVE = 6'b000010;
  localparam logic [5:0] ADC_ERROR    = 6'b000001;

  // board signal against the tone
  localparam int QUIET = 0;
  localparam int STEADY = 1;
  localparam int STARTS = 2;                  // from the first tone-on edge
  localparam int STOPS = 3;                   // at the first tone-off edge
  localparam int TOGGLES = 4;                 // at every tone-on edge
  localparam int BURST = 5;                   // during the first tone pulse only

  // stimulus beside the single start
  localparam int PLAIN = 0;
  localparam int START_WHILE_BUSY = 1;
  localparam int RESET_MID_TEST = 2;
  localparam int OPEN_WINDOWS = 3;
  localparam int LOAD_WHILE_BUSY = 4;

  // board source EMF for an available power from 50 ohm
  localparam real STRONG_EMF = 0.0632456;     // -20 dBm
  localparam real WEAK_EMF = 0.0112468;       // -35 dBm

  function automatic string flag_name(input int position);
    case (position)
      5: return "pass";
      4: return "dead";
      3: return "overcurrent";
      2: return "detuned";
      1: return "inconclusive";
      default: return "adc_error";
    endcase
  endfunction

  function automatic string flag_names(input logic [5:0] flags);
    string text;
    text = "";
    for (int i = 5; i >= 0; i--)
      if (flags[i] && text.len() == 0)
        text = flag_name(i);
      else if (flags[i])
        text = {text, " ", flag_name(i)};
    if (text.len() == 0)
      text = "none";
    return text;
  endfunction

  function automatic int count_ones(input logic [5:0] flags);
    int ones;
    ones = 0;
    for (int i = 0; i < 6; i++)
      ones += flags[i];
    return ones;
  endfunction

endpackage

// ADC STAND-IN
// Full scale 1.0 V with a fixed gain error, a triangular INL of +-2 LSB and a fixed latency.
module bist_adc #(
  parameter real GAIN_ERROR = 0.0,
  parameter int LATENCY = 4,
  parameter bit SILENT = 0
) (
  input  logic       clk,
  input  logic       start,
  input  logic       sel,
  input  real        vcs,
  input  real        ved,
  output logic [9:0] code,
  output logic       valid,
  output int         overlaps                 // requests while a conversion runs
);

  real held;
  real sample;
  logic held_channel;
  logic converting;
  int countdown;

  function automatic int inl(input int ideal);
    int phase;
    phase = ideal % 128;
    return phase < 64 ? phase / 16 - 2 : 2 - (phase - 64) / 16;
  endfunction

  function automatic logic [9:0] convert(input real volts);
    real scaled;
    int ideal, bent;
    scaled = volts * 1024.0 * (1.0 + GAIN_ERROR);
    ideal = scaled < 0.0 ? 0 : $rtoi(scaled + 0.5);
    bent = ideal + inl(ideal);
    if (bent < 0)
      bent = 0;
    if (bent > 1023)
      bent = 1023;
    return bent[9:0];
  endfunction

  // The sampling capacitor starts empty on the VED side, so the very first VCS conversion is stale.
  initial begin
    held = 0.0;
    held_channel = 1'b1;
    converting = 1'b0;
    countdown = 0;
    code = '0;
    valid = 1'b0;
    overlaps = 0;
  end

  // After a channel change the capacitor still holds the other channel, and that is converted.
  always @(posedge clk) begin
    valid <= 1'b0;
    if (start && converting) begin
      overlaps <= overlaps + 1;
    end else if (start) begin
      sample = sel ? ved : vcs;
      if (sel != held_channel)
        sample = held;
      held = sel ? ved : vcs;
      held_channel = sel;
      converting = 1'b1;
      countdown = LATENCY;
    end else if (converting) begin
      countdown = countdown - 1;
      if (countdown == 0) begin
        converting = 1'b0;
        if (!SILENT) begin
          code <= convert(sample);
          valid <= 1'b1;
        end
      end
    end
  end

endmodule

// ONE PART WITH ITS ADC AND CONTROLLER
module bist_harness
  import bist_bench::*;
#(
  parameter int CASE_INDEX = 0,
  parameter string SCENARIO = "healthy",
  parameter real ADC_GAIN_ERROR = 0.01,
  parameter bit ADC_SILENT = 0,
  parameter real CURRENT_SCALE = 1.0,         // on I_PER_IREF
  parameter real OFFSET_SCALE = 1.0,          // on I_OFFSET
  parameter real GAIN_SHIFT_DB = 0.0,
  parameter real DETECTOR_SCALE = 1.0,        // on VED_SLOPE
  parameter bit GAIN_FORCED = 0,
  parameter real FORCED_GAIN_DB = -20.0,
  parameter int INTERFERER = QUIET,
  parameter real INTERFERER_EMF = 0.0,
  parameter int ACTION = PLAIN,
  parameter int SETTLE = 32,
  parameter int RETRIES = 3,
  parameter logic [5:0] EXPECTED = PASS,
  parameter logic [5:0] ALTERNATIVE = EXPECTED,
  parameter int TONE_MIN = 1,                 // tone pulses, one per attempt
  parameter int TONE_MAX = 1,
  parameter bit COUNTED = 1,
  parameter string NOTE = ""
) (
  input  logic        clk,
  input  logic        rst_n,
  output logic        finished,
  output logic [15:0] failures,
  output logic [15:0] reset_unknowns
);

  localparam int WARMUP_CYCLES = 60;
  localparam int VERDICT_CYCLES = 2500;
  localparam int QUIET_CYCLES = 60;

  string case_name;
  real slowest_lag_ns;
  real source_emf;
  real tone_emf;
  real vcs, ved;
  real rfin, rfout, gain_db, supply_current;

  logic start = 1'b0;
  logic local_rst_n = 1'b1;
  logic window_load = 1'b0;
  logic [9:0] vcs_lo = '0, vcs_hi = '0, ved_rise_min = '0;
  logic [9:0] adc_code;
  logic adc_valid, adc_start, adc_sel, tone_en;
  logic busy, done, pass, dead, overcurrent, detuned, inconclusive, adc_error;
  int overlaps;

  // PART
  `define BIST_CASE(index, name, h_source, h_tone, gain, out_sat, sharpness, i_per_iref, i_offset, i_rf, vcs_slope, vcs_offset, tau_cs, ved_zero, ved_slope, ved_knee, tau_ed, h_ref, ds_gain, pedestal, ref_slope, ref_knee) \
    if (CASE_INDEX == index) begin \
      crestsense_model #( \
        .H_SOURCE(h_source), .H_TONE(h_tone), \
        .GAIN_DB(GAIN_FORCED ? FORCED_GAIN_DB : gain + GAIN_SHIFT_DB), \
        .OUT_SAT(out_sat), .SHARPNESS(sharpness), \
        .I_PER_IREF(i_per_iref * CURRENT_SCALE), .I_OFFSET(i_offset * OFFSET_SCALE), .I_RF(i_rf), \
        .VCS_SLOPE(vcs_slope), .VCS_OFFSET(vcs_offset), .TAU_CS_NS(tau_cs), \
        .VED_ZERO(ved_zero), .VED_SLOPE(ved_slope * DETECTOR_SCALE), .VED_KNEE(ved_knee), .TAU_ED_NS(tau_ed), \
        .H_REF(h_ref), .DS_GAIN(ds_gain), .PEDESTAL(pedestal), .REF_SLOPE(ref_slope), .REF_KNEE(ref_knee) \
      ) model ( \
        .source_emf(source_emf), .tone_emf(tone_emf), .iref(600e-6), \
        .rfin(rfin), .rfout(rfout), .gain_db(gain_db), .supply_current(supply_current), \
        .vcs(vcs), .ved(ved)); \
      initial begin \
        case_name = name; \
        slowest_lag_ns = tau_cs > tau_ed ? tau_cs : tau_ed; \
      end \
    end
  `include "cases.svh"
  `undef BIST_CASE

  assign tone_emf = tone_en ? 0.25 : 0.0;

  bist_adc #(.GAIN_ERROR(ADC_GAIN_ERROR), .SILENT(ADC_SILENT)) adc (
    .clk(clk), .start(adc_start), .sel(adc_sel), .vcs(vcs), .ved(ved),
    .code(adc_code), .valid(adc_valid), .overlaps(overlaps));

  bist_ctrl controller (
    .clk(clk), .rst_n(rst_n && local_rst_n), .start(start),
    .adc_code(adc_code), .adc_valid(adc_valid), .adc_start(adc_start), .adc_sel(adc_sel),
    .tone_en(tone_en), .window_load(window_load),
    .vcs_lo(vcs_lo), .vcs_hi(vcs_hi), .ved_rise_min(ved_rise_min),
    .settle_cycles(8'(SETTLE)), .retries(3'(RETRIES)),
    .busy(busy), .done(done), .pass(pass), .dead(dead), .overcurrent(overcurrent),
    .detuned(detuned), .inconclusive(inconclusive), .adc_error(adc_error));

  function automatic logic [5:0] verdict();
    return {pass, dead, overcurrent, detuned, inconclusive, adc_error};
  endfunction

  // REPORTING
  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL %s/%s: %s", case_name, SCENARIO, message);
  endtask

  // Every output of the controller with its reset value.
  function automatic string output_name(input int position);
    case (position)
      10: return "busy";
      9: return "done";
      8: return "pass";
      7: return "dead";
      6: return "overcurrent";
      5: return "detuned";
      4: return "inconclusive";
      3: return "adc_error";
      2: return "adc_start";
      1: return "adc_sel";
      default: return "tone_en";
    endcase
  endfunction

  task automatic check_reset(input bit counted);
    logic [10:0] outputs;
    outputs = {busy, done, pass, dead, overcurrent, detuned, inconclusive, adc_error, adc_start, adc_sel, tone_en};
    for (int i = 10; i >= 0; i--) begin
      if ($isunknown(outputs[i])) begin
        reset_unknowns = reset_unknowns + 1;
        $display("UNKNOWN %s/%s: %s after reset", case_name, SCENARIO, output_name(i));
      end else if (counted && outputs[i] !== 1'b0) begin
        fail($sformatf("%s is not at its reset value", output_name(i)));
      end
    end
  endtask

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic load_windows(input logic [9:0] low, input logic [9:0] high, input logic [9:0] rise);
    @(negedge clk);
    vcs_lo = low;
    vcs_hi = high;
    ved_rise_min = rise;
    window_load = 1'b1;
    @(negedge clk) window_load = 1'b0;
  endtask

  // MONITORS
  // A change of tone or channel restarts the count of cycles before the next request.
  int done_pulses = 0;
  int tone_pulses = 0;
  int since_change = 0;
  int short_waits = 0;
  logic tone_last = 1'b0;
  logic sel_last = 1'b0;

  always @(posedge clk) begin
    if (done === 1'b1)
      done_pulses++;
    if (adc_start === 1'b1 && since_change < SETTLE)
      short_waits++;
    if (tone_en !== tone_last || adc_sel !== sel_last)
      since_change = 0;
    else if (since_change < 1000000)
      since_change++;
    if (tone_en === 1'b1 && tone_last === 1'b0) begin
      tone_pulses++;
      case (INTERFERER)
        STARTS: if (tone_pulses == 1) source_emf = INTERFERER_EMF;
        TOGGLES: source_emf = source_emf > 0.0 ? 0.0 : INTERFERER_EMF;
        BURST: if (tone_pulses == 1) source_emf = INTERFERER_EMF;
        default: ;
      endcase
    end
    if (tone_en === 1'b0 && tone_last === 1'b1 && tone_pulses == 1 && (INTERFERER == STOPS || INTERFERER == BURST))
      source_emf = 0.0;
    tone_last = tone_en;
    sel_last = adc_sel;
  end

  // SEQUENCE
  logic [5:0] flags;
  logic [5:0] wrong;
  int cycles;
  int unknown_count;

  initial begin
    finished = 1'b0;
    failures = 0;
    reset_unknowns = 0;
    source_emf = INTERFERER == STEADY || INTERFERER == STOPS ? INTERFERER_EMF : 0.0;

    wait (rst_n === 1'b0);
    #1 check_reset(0);
    wait (rst_n === 1'b1);
    repeat (WARMUP_CYCLES) @(negedge clk);
    while ($time < 10.0 * slowest_lag_ns)
      @(negedge clk);
    if (COUNTED && SETTLE * CLOCK_NS < 7.0 * slowest_lag_ns)
      fail($sformatf("settle_cycles of %0d is short of seven sensor lags (%0.0f ns)", SETTLE, slowest_lag_ns));

    if (ACTION == OPEN_WINDOWS || ACTION == RESET_MID_TEST)
      load_windows(10'd0, 10'd1023, 10'd1023);
    pulse_start();

    if (ACTION == START_WHILE_BUSY) begin
      repeat (5) @(negedge clk);
      pulse_start();
      wait (tone_en === 1'b1);
      pulse_start();
    end

    if (ACTION == LOAD_WHILE_BUSY) begin
      wait (tone_en === 1'b1);
      load_windows(10'd0, 10'd1023, 10'd1023);
    end

    // The windows loaded before the first run must come back to their reset values.
    if (ACTION == RESET_MID_TEST) begin
      wait (tone_en === 1'b1);
      repeat (3) @(negedge clk);
      local_rst_n = 1'b0;
      #1 check_reset(1);
      @(negedge clk) check_reset(1);
      local_rst_n = 1'b1;
      repeat (20) @(negedge clk);
      done_pulses = 0;
      tone_pulses = 0;
      short_waits = 0;
      pulse_start();
    end

    cycles = 0;
    while (done !== 1'b1 && cycles < VERDICT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    flags = verdict();
    repeat (QUIET_CYCLES) @(negedge clk);

    if (COUNTED)
      $display("case %s/%s: %s", case_name, SCENARIO, flag_names(flags));
    else
      $display("case %s/%s: %s (not counted: %s)", case_name, SCENARIO, flag_names(flags), NOTE);

    if (done !== 1'b1 && done_pulses == 0) begin
      fail($sformatf("no verdict within %0d cycles", VERDICT_CYCLES));
    end else if (COUNTED) begin
      wrong = count_ones(flags ^ ALTERNATIVE) < count_ones(flags ^ EXPECTED) ? flags ^ ALTERNATIVE : flags ^ EXPECTED;
      for (int i = 0; i < 6; i++)
        if (wrong[i] && flags[i])
          fail($sformatf("%s set", flag_names(6'b1 << i)));
        else if (wrong[i])
          fail($sformatf("%s missing", flag_names(6'b1 << i)));
      if ($isunknown(flags))
        fail("unknown verdict");
      if (done_pulses != 1)
        fail($sformatf("done pulsed %0d times", done_pulses));
      if (tone_pulses < TONE_MIN || tone_pulses > TONE_MAX)
        fail($sformatf("%0d tone pulses, expected %0d to %0d", tone_pulses, TONE_MIN, TONE_MAX));
      if (short_waits > 0)
        fail($sformatf("%0d conversions requested within %0d cycles of a tone or channel change", short_waits, SETTLE));
      if (overlaps > 0)
        fail($sformatf("%0d conversions requested while one was running", overlaps));
    end

    unknown_count = $isunknown(busy) + $isunknown(done) + $isunknown(pass) + $isunknown(dead)
                  + $isunknown(overcurrent) + $isunknown(detuned) + $isunknown(inconclusive)
                  + $isunknown(adc_error) + $isunknown(adc_start) + $isunknown(adc_sel) + $isunknown(tone_en);
    if (unknown_count > 0)
      fail($sformatf("%0d outputs unknown at the end", unknown_count));
    if (COUNTED) begin
      if (busy !== 1'b0)
        fail("busy still set");
      if (tone_en !== 1'b0)
        fail("tone left on");
    end
    finished = 1'b1;
  end

endmodule

// TOP
module bist_tb;
  import bist_bench::*;

  // The first harness pulls in cases.svh, which defines the count used here.
  localparam int CASES = `BIST_CASE_COUNT;
  localparam int SPECIALS = 17;
  localparam int HARNESSES = 6 * CASES + SPECIALS;
  localparam int BOUND_CYCLES = 4000;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [HARNESSES-1:0] finished;
  logic [16*HARNESSES-1:0] failure_counts;
  logic [16*HARNESSES-1:0] unknown_counts;

  always #(CLOCK_NS / 2.0) clk = ~clk;

  initial begin
    #2 rst_n = 1'b0;
    #200 rst_n = 1'b1;
  end

  // PARTS FROM THE CASE LIST
  for (genvar i = 0; i < CASES; i++) begin : part
    bist_harness #(.CASE_INDEX(i), .SCENARIO("healthy_adc_high"), .ADC_GAIN_ERROR(0.01)) healthy_high (
      .clk(clk), .rst_n(rst_n), .finished(finished[6*i]),
      .failures(failure_counts[16*(6*i) +: 16]), .reset_unknowns(unknown_counts[16*(6*i) +: 16]));

    bist_harness #(.CASE_INDEX(i), .SCENARIO("healthy_adc_low"), .ADC_GAIN_ERROR(-0.01)) healthy_low (
      .clk(clk), .rst_n(rst_n), .finished(finished[6*i+1]),
      .failures(failure_counts[16*(6*i+1) +: 16]), .reset_unknowns(unknown_counts[16*(6*i+1) +: 16]));

    bist_harness #(.CASE_INDEX(i), .SCENARIO("dead"), .ADC_GAIN_ERROR(i % 2 ? -0.01 : 0.01),
                   .CURRENT_SCALE(0.0), .OFFSET_SCALE(0.0), .GAIN_FORCED(1), .FORCED_GAIN_DB(-20.0),
                   .EXPECTED(DEAD)) dead_part (
      .clk(clk), .rst_n(rst_n), .finished(finished[6*i+2]),
      .failures(failure_counts[16*(6*i+2) +: 16]), .reset_unknowns(unknown_counts[16*(6*i+2) +: 16]));

    bist_harness #(.CASE_INDEX(i), .SCENARIO("overcurrent"), .ADC_GAIN_ERROR(i % 2 ? 0.01 : -0.01),
                   .CURRENT_SCALE(1.8), .EXPECTED(OVERCURRENT)) overcurrent_part (
      .clk(clk), .rst_n(rst_n), .finished(finished[6*i+3]),
      .failures(failure_counts[16*(6*i+3) +: 16]), .reset_unknowns(unknown_counts[16*(6*i+3) +: 16]));

    bist_harness #(.CASE_INDEX(i), .SCENARIO("detuned"), .ADC_GAIN_ERROR(i % 2 ? -0.01 : 0.01),
                   .GAIN_SHIFT_DB(-10.0), .EXPECTED(DETUNED)) detuned_part (
      .clk(clk), .rst_n(rst_n), .finished(finished[6*i+4]),
      .failures(failure_counts[16*(6*i+4) +: 16]), .reset_unknowns(unknown_counts[16*(6*i+4) +: 16]));

    // An open detector gives no rise, which must never read as a pass.
    bist_harness #(.CASE_INDEX(i), .SCENARIO("broken_detector"), .ADC_GAIN_ERROR(i % 2 ? 0.01 : -0.01),
                   .DETECTOR_SCALE(0.0), .EXPECTED(DETUNED)) broken_detector_part (
      .clk(clk), .rst_n(rst_n), .finished(finished[6*i+5]),
      .failures(failure_counts[16*(6*i+5) +: 16]), .reset_unknowns(unknown_counts[16*(6*i+5) +: 16]));
  end

  // SPECIAL CASES
  // Each runs on one part of the list, taken in turn, with the ADC gain error alternating.
  `define SPECIAL_PORTS(number) ( \
    .clk(clk), .rst_n(rst_n), .finished(finished[6*CASES + number]), \
    .failures(failure_counts[16*(6*CASES + number) +: 16]), \
    .reset_unknowns(unknown_counts[16*(6*CASES + number) +: 16]))

  bist_harness #(.CASE_INDEX(0 % CASES), .SCENARIO("silent_adc"), .ADC_GAIN_ERROR(0.01),
                 .ADC_SILENT(1), .EXPECTED(ADC_ERROR), .TONE_MIN(0), .TONE_MAX(0))
    special_0 `SPECIAL_PORTS(0);

  bist_harness #(.CASE_INDEX(1 % CASES), .SCENARIO("strong_steady"), .ADC_GAIN_ERROR(-0.01),
                 .INTERFERER(STEADY), .INTERFERER_EMF(STRONG_EMF),
                 .EXPECTED(INCONCLUSIVE), .TONE_MIN(4), .TONE_MAX(4))
    special_1 `SPECIAL_PORTS(1);

  bist_harness #(.CASE_INDEX(2 % CASES), .SCENARIO("weak_steady"), .ADC_GAIN_ERROR(0.01),
                 .INTERFERER(STEADY), .INTERFERER_EMF(WEAK_EMF),
                 .ALTERNATIVE(INCONCLUSIVE), .TONE_MIN(1), .TONE_MAX(4))
    special_2 `SPECIAL_PORTS(2);

  bist_harness #(.CASE_INDEX(3 % CASES), .SCENARIO("strong_starts"), .ADC_GAIN_ERROR(-0.01),
                 .INTERFERER(STARTS), .INTERFERER_EMF(STRONG_EMF),
                 .EXPECTED(INCONCLUSIVE), .TONE_MIN(4), .TONE_MAX(4))
    special_3 `SPECIAL_PORTS(3);

  bist_harness #(.CASE_INDEX(4 % CASES), .SCENARIO("weak_starts"), .ADC_GAIN_ERROR(0.01),
                 .INTERFERER(STARTS), .INTERFERER_EMF(WEAK_EMF),
                 .ALTERNATIVE(INCONCLUSIVE), .TONE_MIN(2), .TONE_MAX(4))
    special_4 `SPECIAL_PORTS(4);

  bist_harness #(.CASE_INDEX(5 % CASES), .SCENARIO("strong_stops"), .ADC_GAIN_ERROR(-0.01),
                 .INTERFERER(STOPS), .INTERFERER_EMF(STRONG_EMF), .TONE_MIN(2), .TONE_MAX(2))
    special_5 `SPECIAL_PORTS(5);

  bist_harness #(.CASE_INDEX(6 % CASES), .SCENARIO("weak_stops"), .ADC_GAIN_ERROR(0.01),
                 .INTERFERER(STOPS), .INTERFERER_EMF(WEAK_EMF), .TONE_MIN(2), .TONE_MAX(2))
    special_6 `SPECIAL_PORTS(6);

  bist_harness #(.CASE_INDEX(7 % CASES), .SCENARIO("strong_toggles"), .ADC_GAIN_ERROR(-0.01),
                 .INTERFERER(TOGGLES), .INTERFERER_EMF(STRONG_EMF),
                 .EXPECTED(INCONCLUSIVE), .TONE_MIN(4), .TONE_MAX(4))
    special_7 `SPECIAL_PORTS(7);

  bist_harness #(.CASE_INDEX(8 % CASES), .SCENARIO("weak_toggles"), .ADC_GAIN_ERROR(0.01),
                 .INTERFERER(TOGGLES), .INTERFERER_EMF(WEAK_EMF),
                 .EXPECTED(INCONCLUSIVE), .TONE_MIN(4), .TONE_MAX(4))
    special_8 `SPECIAL_PORTS(8);

  bist_harness #(.CASE_INDEX(9 % CASES), .SCENARIO("weak_starts_no_retry"), .ADC_GAIN_ERROR(-0.01),
                 .INTERFERER(STARTS), .INTERFERER_EMF(WEAK_EMF), .RETRIES(0), .EXPECTED(INCONCLUSIVE))
    special_9 `SPECIAL_PORTS(9);

  bist_harness #(.CASE_INDEX(10 % CASES), .SCENARIO("detuned_strong_stops"), .ADC_GAIN_ERROR(0.01),
                 .GAIN_SHIFT_DB(-10.0), .INTERFERER(STOPS), .INTERFERER_EMF(STRONG_EMF),
                 .EXPECTED(DETUNED), .TONE_MIN(2), .TONE_MAX(2))
    special_10 `SPECIAL_PORTS(10);

  bist_harness #(.CASE_INDEX(11 % CASES), .SCENARIO("start_while_busy"), .ADC_GAIN_ERROR(-0.01),
                 .ACTION(START_WHILE_BUSY))
    special_11 `SPECIAL_PORTS(11);

  bist_harness #(.CASE_INDEX(12 % CASES), .SCENARIO("reset_mid_test"), .ADC_GAIN_ERROR(0.01),
                 .ACTION(RESET_MID_TEST))
    special_12 `SPECIAL_PORTS(12);

  bist_harness #(.CASE_INDEX(13 % CASES), .SCENARIO("open_windows"), .ADC_GAIN_ERROR(-0.01),
                 .ACTION(OPEN_WINDOWS), .EXPECTED(DETUNED))
    special_13 `SPECIAL_PORTS(13);

  bist_harness #(.CASE_INDEX(14 % CASES), .SCENARIO("settle_zero"), .ADC_GAIN_ERROR(0.01),
                 .SETTLE(0), .COUNTED(0), .NOTE("settle_cycles below the sensor lags"))
    special_14 `SPECIAL_PORTS(14);

  bist_harness #(.CASE_INDEX(15 % CASES), .SCENARIO("detuned_burst_on_tone"), .ADC_GAIN_ERROR(-0.01),
                 .GAIN_SHIFT_DB(-10.0), .INTERFERER(BURST), .INTERFERER_EMF(STRONG_EMF), .COUNTED(0),
                 .NOTE("a burst inside the tone pulse leaves both tone-off readings quiet"))
    special_15 `SPECIAL_PORTS(15);

  bist_harness #(.CASE_INDEX(16 % CASES), .SCENARIO("load_while_busy"), .ADC_GAIN_ERROR(0.01),
                 .ACTION(LOAD_WHILE_BUSY))
    special_16 `SPECIAL_PORTS(16);

  // SUMMARY
  int failures;
  int reset_unknowns;

  initial begin
    if (CASES < 1)
      $display("FAIL bist_tb: the case list is empty");
    for (int cycle = 0; cycle < BOUND_CYCLES && !(&finished === 1'b1); cycle++)
      @(posedge clk);

    failures = CASES < 1;
    reset_unknowns = 0;
    for (int k = 0; k < HARNESSES; k++) begin
      if (finished[k] !== 1'b1) begin
        $display("FAIL bist_tb: harness %0d did not finish within %0d cycles", k, BOUND_CYCLES);
        failures++;
      end
      failures += failure_counts[16*k +: 16];
      reset_unknowns += unknown_counts[16*k +: 16];
    end
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("bist_tb: end of run");
    $finish;
  end

endmodule
