`timescale 1ns/1ps

// FLAGS AND SCENARIOS
package bist_bench;

  `include "bist_windows.svh"
  `include "bist_parts.svh"

  localparam real CLOCK_NS = 50.0;            // housekeeping clock, 20 MHz
  localparam real PI = 3.141592653589793;
  localparam int RATIO_ONE = 256;             // ratio code of a rise equal to the reference rise
  localparam int PAIRS = 4;                   // the controller's default

  // The sensors' lags are stepped exactly, so a step of a fifth of the shortest lag changes no code,
  // and the beat of a 5 MHz offset still takes 40 steps a period.
  localparam real MODEL_STEP_NS = 5.0;

  // verdict and status bits
  localparam int FLAGS = 9;
  localparam logic [8:0] PASS         = 9'b100000000;
  localparam logic [8:0] DEAD         = 9'b010000000;
  localparam logic [8:0] OVERCURRENT  = 9'b001000000;
  localparam logic [8:0] DETUNED      = 9'b000100000;
  localparam logic [8:0] NO_TONE      = 9'b000010000;
  localparam logic [8:0] INCONCLUSIVE = 9'b000001000;
  localparam logic [8:0] ADC_ERROR    = 9'b000000100;
  localparam logic [8:0] NO_REFERENCE = 9'b000000010;
  localparam logic [8:0] STORE_OK     = 9'b000000001;

  // modes
  localparam bit PRODUCTION = 1'b0;
  localparam bit FIELD = 1'b1;

  // where own_ratio comes from
  localparam int OWN_NONE = 0;                // own_valid low, own_ratio 0
  localparam int OWN_STORED = 1;              // the end-of-line reading of the part's reference
  localparam int OWN_FIXED = 2;               // OWN_CODE with OWN_VALID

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

  // ADC channels
  localparam logic [1:0] VCS = 2'd0;
  localparam logic [1:0] VED = 2'd1;
  localparam logic [1:0] VEDREF = 2'd2;
  localparam logic [1:0] VEDRAW = 2'd3;

  // board source EMF for an available power from 50 ohm
  function automatic real available_emf(input real dbm);
    return (8.0 * 50.0 * 10.0 ** (dbm / 10.0 - 3.0)) ** 0.5;
  endfunction

  function automatic string flag_name(input int position);
    case (position)
      8: return "pass";
      7: return "dead";
      6: return "overcurrent";
      5: return "detuned";
      4: return "no_tone";
      3: return "inconclusive";
      2: return "adc_error";
      1: return "no_reference";
      default: return "store_ok";
    endcase
  endfunction

  function automatic string flag_names(input logic [8:0] flags);
    string text;
    text = "";
    for (int i = FLAGS - 1; i >= 0; i--)
      if (flags[i] && text.len() == 0)
        text = flag_name(i);
      else if (flags[i])
        text = {text, " ", flag_name(i)};
    if (text.len() == 0)
      text = "none";
    return text;
  endfunction

  function automatic int count_ones(input logic [8:0] flags);
    int ones;
    ones = 0;
    for (int i = 0; i < FLAGS; i++)
      ones += flags[i];
    return ones;
  endfunction

endpackage

// ADC STAND-IN
// Full scale 1.0 V with a fixed gain error, a triangular INL of +-2 LSB and a fixed latency. A VED or
// VEDREF reading can carry the difference stage's noise, drawn afresh for each reading, and the drift of
// its held sample since ED_SAMPLE fell.
module bist_adc #(
  parameter real GAIN_ERROR = 0.0,
  parameter int LATENCY = 4,
  parameter bit SILENT = 0,
  parameter int SEED = 1
) (
  input  logic       clk,
  input  logic       start,
  input  logic [1:0] sel,
  input  real        vcs,
  input  real        ved,
  input  real        vedref,
  input  real        vedraw,
  input  logic       ed_sample = 1'b1,
  input  real        noise_ved = 0.0,         // V rms a reading
  input  real        noise_vedref = 0.0,
  input  real        droop_ved = 0.0,         // V/ns while ED_SAMPLE is low
  input  real        droop_vedref = 0.0,
  output logic [9:0] code,
  output logic       valid,
  output int         overlaps                 // requests while a conversion runs
);

  real held;
  real sample;
  real value;
  real sample_fall;
  logic [1:0] held_channel;
  logic converting;
  int countdown;
  int seed = SEED;

  always @(negedge ed_sample)
    sample_fall = $realtime;

  // one standard normal draw, in steps of a millionth
  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real disturbance(input logic [1:0] selected);
    real noise, droop, held_for;
    case (selected)
      2'd1: begin noise = noise_ved; droop = droop_ved; end
      2'd2: begin noise = noise_vedref; droop = droop_vedref; end
      default: return 0.0;
    endcase
    held_for = ed_sample === 1'b0 ? $realtime - sample_fall : 0.0;
    return (noise > 0.0 ? noise * normal() : 0.0) + droop * held_for;
  endfunction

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

  function automatic real channel(input logic [1:0] selected);
    case (selected)
      2'd0: return vcs;
      2'd1: return ved;
      2'd2: return vedref;
      default: return vedraw;
    endcase
  endfunction

  // The sampling capacitor starts empty on the VED side, so the very first VCS conversion is stale.
  initial begin
    held = 0.0;
    sample_fall = 0.0;
    held_channel = 2'd1;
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
      value = channel(sel) + disturbance(sel);
      sample = sel != held_channel ? held : value;
      held = value;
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
  parameter bit MODE = PRODUCTION,
  parameter int OWN = OWN_NONE,
  parameter real OWN_SCALE = 1.0,             // on the stored reading
  parameter int OWN_CODE = 0,
  parameter bit OWN_VALID = 1,
  parameter real ADC_GAIN_ERROR = 0.01,
  parameter bit ADC_SILENT = 0,
  parameter real CURRENT_SCALE = 1.0,         // on I_PER_IREF
  parameter real OFFSET_SCALE = 1.0,          // on I_OFFSET
  parameter real GAIN_SHIFT_DB = 0.0,
  parameter real DETECTOR_SCALE = 1.0,        // on VED_SLOPE
  parameter real REFERENCE_SCALE = 1.0,       // on REF_SLOPE
  parameter real TONE_SCALE = 1.0,            // on the tone's EMF
  parameter bit GAIN_FORCED = 0,
  parameter real FORCED_GAIN_DB = -20.0,
  parameter int INTERFERER = QUIET,
  parameter real INTERFERER_DBM = -20.0,
  parameter real INTERFERER_OFFSET_HZ = 1.0e6,
  parameter real INTERFERER_PHASE_DEG = 0.0,
  parameter int ACTION = PLAIN,
  parameter int SETTLE = 32,
  parameter int RETRIES = 3,
  parameter logic [8:0] EXPECTED = PASS,
  parameter logic [8:0] ALTERNATIVE = EXPECTED,
  parameter bit FOLLOWS_BOUNDS = 0,           // pass or detuned as the field bounds say
  parameter int TONE_MIN = 1,                 // tone pulses, one per attempt
  parameter int TONE_MAX = 1,
  parameter bit COUNTED = 1,
  parameter string NOTE = ""
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [9:0]  stored_ratio,           // the application's store, for OWN_STORED
  input  logic        stored_valid,
  input  logic        stored_ready,
  output logic        finished,
  output logic [9:0]  reading,                // ratio and store_ok at the verdict
  output logic        storable,
  output logic [15:0] failures,
  output logic [15:0] reset_unknowns
);

  localparam int WARMUP_CYCLES = 60;
  localparam int VERDICT_CYCLES = 4000;
  localparam int QUIET_CYCLES = 60;

  string case_name;
  real slowest_lag_ns;
  real source_emf;
  real source_offset_hz;
  real source_phase;
  real tone_emf;
  real vcs, ved, vedref, vedraw, refraw;
  real rfin, rfout, gain_db, supply_current;
  real interferer_emf;

  logic start = 1'b0;
  logic local_rst_n = 1'b1;
  logic mode = MODE;
  logic [9:0] own_ratio = '0;
  logic own_valid = 1'b0;
  logic window_load = 1'b0;
  logic [9:0] vcs_lo = '0, vcs_hi = '0, ref_rise_min = '0, ratio_lo = '0, ratio_hi = '0;
  logic [9:0] field_lo = '0, field_hi = '0, noref_lo = '0, noref_hi = '0;
  logic [9:0] adc_code;
  logic adc_valid, adc_start, tone_en, tone_phase, ed_sample;
  logic [1:0] adc_sel;
  logic [9:0] ratio;
  logic busy, done, pass, dead, overcurrent, detuned, no_tone, inconclusive, adc_error;
  logic no_reference, store_ok;
  int overlaps;

  // PART
  `include "bist_case.svh"
  `include "cases.svh"
  `undef BIST_CASE

  assign tone_emf = tone_en ? 0.25 * TONE_SCALE : 0.0;

  bist_adc #(.GAIN_ERROR(ADC_GAIN_ERROR), .SILENT(ADC_SILENT)) adc (
    .clk(clk), .start(adc_start), .sel(adc_sel), .vcs(vcs), .ved(ved), .vedref(vedref), .vedraw(vedraw),
    .code(adc_code), .valid(adc_valid), .overlaps(overlaps));

  bist_ctrl controller (
    .clk(clk), .rst_n(rst_n && local_rst_n), .start(start), .mode(mode),
    .own_ratio(own_ratio), .own_valid(own_valid),
    .adc_code(adc_code), .adc_valid(adc_valid), .adc_start(adc_start), .adc_sel(adc_sel),
    .tone_en(tone_en), .tone_phase(tone_phase), .ed_sample(ed_sample),
    .window_load(window_load), .vcs_lo(vcs_lo), .vcs_hi(vcs_hi), .ref_rise_min(ref_rise_min),
    .ratio_lo(ratio_lo), .ratio_hi(ratio_hi), .field_lo(field_lo), .field_hi(field_hi),
    .noref_lo(noref_lo), .noref_hi(noref_hi),
    .settle_cycles(8'(SETTLE)), .retries(3'(RETRIES)),
    .ratio(ratio), .busy(busy), .done(done), .pass(pass), .dead(dead), .overcurrent(overcurrent),
    .detuned(detuned), .no_tone(no_tone), .inconclusive(inconclusive), .adc_error(adc_error),
    .no_reference(no_reference), .store_ok(store_ok));

  function automatic logic [8:0] verdict();
    return {pass, dead, overcurrent, detuned, no_tone, inconclusive, adc_error, no_reference, store_ok};
  endfunction

  // WINDOWS IN FORCE
  // The bench's copy of the window registers, for the bounds it prints and the bounds it judges by.
  int window_ratio_lo = RATIO_LO_RESET;
  int window_ratio_hi = RATIO_HI_RESET;
  int window_field_lo = FIELD_LO_RESET;
  int window_field_hi = FIELD_HI_RESET;
  int window_noref_lo = NOREF_LO_RESET;
  int window_noref_hi = NOREF_HI_RESET;

  task automatic reset_windows();
    window_ratio_lo = RATIO_LO_RESET;
    window_ratio_hi = RATIO_HI_RESET;
    window_field_lo = FIELD_LO_RESET;
    window_field_hi = FIELD_HI_RESET;
    window_noref_lo = NOREF_LO_RESET;
    window_noref_hi = NOREF_HI_RESET;
  endtask

  // The ratio bounds that apply to this run, in ratio codes.
  task automatic bounds(output real low, output real high);
    if (!mode) begin
      low = window_ratio_lo;
      high = window_ratio_hi;
    end else if (own_valid && own_ratio != 10'd0 && own_ratio != 10'd1023) begin
      low = 1.0 * own_ratio * window_field_lo / RATIO_ONE;
      high = 1.0 * own_ratio * window_field_hi / RATIO_ONE;
    end else begin
      low = window_noref_lo;
      high = window_noref_hi;
    end
  endtask

  // REPORTING
  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL %s/%s: %s", case_name, SCENARIO, message);
  endtask

  // Every output of the controller with its reset value.
  localparam int OUTPUTS = 27;
  localparam logic [OUTPUTS-1:0] RESET_VALUES = 27'b00000000000_00000_1_0000000000;

  function automatic string output_name(input int position);
    case (position)
      26: return "busy";
      25: return "done";
      24: return "pass";
      23: return "dead";
      22: return "overcurrent";
      21: return "detuned";
      20: return "no_tone";
      19: return "inconclusive";
      18: return "adc_error";
      17: return "no_reference";
      16: return "store_ok";
      15: return "adc_start";
      14: return "adc_sel[1]";
      13: return "adc_sel[0]";
      12: return "tone_en";
      11: return "tone_phase";
      10: return "ed_sample";
      default: return $sformatf("ratio[%0d]", position);
    endcase
  endfunction

  function automatic logic [OUTPUTS-1:0] outputs();
    return {busy, done, pass, dead, overcurrent, detuned, no_tone, inconclusive, adc_error, no_reference,
            store_ok, adc_start, adc_sel, tone_en, tone_phase, ed_sample, ratio};
  endfunction

  task automatic check_reset(input bit counted);
    logic [OUTPUTS-1:0] values;
    values = outputs();
    for (int i = OUTPUTS - 1; i >= 0; i--) begin
      if ($isunknown(values[i])) begin
        reset_unknowns = reset_unknowns + 1;
        $display("UNKNOWN %s/%s: %s after reset", case_name, SCENARIO, output_name(i));
      end else if (counted && values[i] !== RESET_VALUES[i]) begin
        fail($sformatf("%s is not at its reset value", output_name(i)));
      end
    end
  endtask

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  // Every window register open except the production ratio window, which no ratio can meet.
  task automatic load_open_windows();
    @(negedge clk);
    vcs_lo = 10'd0;
    vcs_hi = 10'd1023;
    ref_rise_min = 10'd0;
    ratio_lo = 10'd1023;
    ratio_hi = 10'd1023;
    field_lo = 10'd0;
    field_hi = 10'd1023;
    noref_lo = 10'd0;
    noref_hi = 10'd1023;
    window_load = 1'b1;
    @(negedge clk) window_load = 1'b0;
    if (!busy) begin
      window_ratio_lo = ratio_lo;
      window_ratio_hi = ratio_hi;
      window_field_lo = field_lo;
      window_field_hi = field_hi;
      window_noref_lo = noref_lo;
      window_noref_hi = noref_hi;
    end
  endtask

  // MONITORS
  // A change of tone, tone phase or channel restarts the count of cycles before the next request.
  int done_pulses = 0;
  int tone_pulses = 0;
  int since_change = 0;
  int short_waits = 0;
  int raw_while_held = 0;                     // VEDRAW requested with ed_sample low
  int sample_during_tone = 0;                 // cycles with the tone on and ed_sample high
  int short_pairs = 0;                        // tone pulses with fewer than PAIRS VED readings at a phase
  int phase_readings [2];
  logic tone_last = 1'b0;
  logic phase_last = 1'b0;
  logic [1:0] sel_last = VCS;

  always @(posedge clk) begin
    if (done === 1'b1)
      done_pulses++;
    if (adc_start === 1'b1 && since_change < SETTLE)
      short_waits++;
    if (adc_start === 1'b1 && adc_sel === VEDRAW && ed_sample !== 1'b1)
      raw_while_held++;
    if (tone_en === 1'b1 && ed_sample !== 1'b0)
      sample_during_tone++;
    if (adc_start === 1'b1 && adc_sel === VED && tone_en === 1'b1 && !$isunknown(tone_phase))
      phase_readings[tone_phase]++;
    if (tone_en !== tone_last || adc_sel !== sel_last || tone_phase !== phase_last)
      since_change = 0;
    else if (since_change < 1000000)
      since_change++;

    if (tone_en === 1'b1 && tone_last === 1'b0) begin
      tone_pulses++;
      phase_readings[0] = 0;
      phase_readings[1] = 0;
      case (INTERFERER)
        STARTS: if (tone_pulses == 1) source_emf = interferer_emf;
        TOGGLES: source_emf = source_emf > 0.0 ? 0.0 : interferer_emf;
        BURST: if (tone_pulses == 1) source_emf = interferer_emf;
        default: ;
      endcase
    end
    if (tone_en === 1'b0 && tone_last === 1'b1) begin
      if (adc_error !== 1'b1 && (phase_readings[0] < PAIRS || phase_readings[1] < PAIRS))
        short_pairs++;
      if (tone_pulses == 1 && (INTERFERER == STOPS || INTERFERER == BURST))
        source_emf = 0.0;
    end
    tone_last = tone_en;
    phase_last = tone_phase;
    sel_last = adc_sel;
  end

  // SEQUENCE
  logic [8:0] flags;
  logic [8:0] expected;
  logic [8:0] wrong;
  logic [OUTPUTS-1:0] last_outputs;
  int cycles;
  int unknown_count;
  real low, high;
  string figure;
  string gain_text;

  initial begin
    finished = 1'b0;
    reading = '0;
    storable = 1'b0;
    failures = 0;
    reset_unknowns = 0;
    interferer_emf = INTERFERER == QUIET ? 0.0 : available_emf(INTERFERER_DBM);
    source_emf = INTERFERER == STEADY || INTERFERER == STOPS ? interferer_emf : 0.0;
    source_offset_hz = INTERFERER_OFFSET_HZ;
    source_phase = INTERFERER_PHASE_DEG * PI / 180.0;

    wait (rst_n === 1'b0);
    #1 check_reset(0);
    wait (rst_n === 1'b1);
    repeat (WARMUP_CYCLES) @(negedge clk);
    while ($time < 10.0 * slowest_lag_ns)
      @(negedge clk);
    if (COUNTED && SETTLE * CLOCK_NS < 7.0 * slowest_lag_ns)
      fail($sformatf("settle_cycles of %0d is short of seven sensor lags (%0.0f ns)", SETTLE, slowest_lag_ns));

    // The application loads its store before the start.
    case (OWN)
      OWN_STORED: begin
        wait (stored_ready === 1'b1);
        @(negedge clk);
        own_ratio = 10'($rtoi(stored_ratio * OWN_SCALE + 0.5));
        if (OWN_SCALE != 1.0 && own_ratio < 10'd1)
          own_ratio = 10'd1;
        if (OWN_SCALE != 1.0 && stored_ratio * OWN_SCALE > 1022.0)
          own_ratio = 10'd1022;
        own_valid = stored_valid;
      end
      OWN_FIXED: begin
        own_ratio = 10'(OWN_CODE);
        own_valid = OWN_VALID;
      end
      default: begin
        own_ratio = '0;
        own_valid = 1'b0;
      end
    endcase

    if (ACTION == OPEN_WINDOWS || ACTION == RESET_MID_TEST)
      load_open_windows();
    pulse_start();

    if (ACTION == START_WHILE_BUSY) begin
      repeat (5) @(negedge clk);
      pulse_start();
      wait (tone_en === 1'b1);
      pulse_start();
    end

    if (ACTION == LOAD_WHILE_BUSY) begin
      wait (tone_en === 1'b1);
      load_open_windows();
    end

    // The windows loaded before the first run must come back to their reset values.
    if (ACTION == RESET_MID_TEST) begin
      wait (tone_en === 1'b1);
      repeat (3) @(negedge clk);
      local_rst_n = 1'b0;
      #1 check_reset(1);
      @(negedge clk) check_reset(1);
      local_rst_n = 1'b1;
      reset_windows();
      repeat (20) @(negedge clk);
      done_pulses = 0;
      tone_pulses = 0;
      short_waits = 0;
      short_pairs = 0;
      pulse_start();
    end

    cycles = 0;
    while (done !== 1'b1 && cycles < VERDICT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    flags = verdict();
    reading = ratio;
    storable = store_ok === 1'b1;
    repeat (QUIET_CYCLES) @(negedge clk);

    // A stale reading is judged by the field bounds against whatever ratio the part reads now.
    bounds(low, high);
    expected = EXPECTED;
    if (FOLLOWS_BOUNDS)
      expected = 1.0 * ratio < low || 1.0 * ratio > high ? DETUNED : PASS;

    gain_text = GAIN_FORCED ? $sformatf("gain forced to %0.1f dB", FORCED_GAIN_DB)
                            : $sformatf("gain %0.1f dB", GAIN_SHIFT_DB);
    figure = $sformatf("%s, ratio %0d against %0.1f..%0.1f", gain_text, ratio, low, high);
    if (COUNTED)
      $display("case %s/%s: %s (%s)", case_name, SCENARIO, flag_names(flags), figure);
    else
      $display("case %s/%s: %s (%s; not counted: %s)", case_name, SCENARIO, flag_names(flags), figure, NOTE);

    if (done !== 1'b1 && done_pulses == 0) begin
      fail($sformatf("no verdict within %0d cycles", VERDICT_CYCLES));
    end else if (COUNTED) begin
      wrong = count_ones(flags ^ ALTERNATIVE) < count_ones(flags ^ expected) ? flags ^ ALTERNATIVE : flags ^ expected;
      for (int i = 0; i < FLAGS; i++)
        if (wrong[i] && flags[i])
          fail($sformatf("%s set", flag_name(i)));
        else if (wrong[i])
          fail($sformatf("%s missing", flag_name(i)));
      if ($isunknown(flags))
        fail("unknown verdict");
      if (done_pulses != 1)
        fail($sformatf("done pulsed %0d times", done_pulses));
      if (tone_pulses < TONE_MIN || tone_pulses > TONE_MAX)
        fail($sformatf("%0d tone pulses, expected %0d to %0d", tone_pulses, TONE_MIN, TONE_MAX));
      if (short_waits > 0)
        fail($sformatf("%0d conversions requested within %0d cycles of a tone, tone phase or channel change", short_waits, SETTLE));
      if (overlaps > 0)
        fail($sformatf("%0d conversions requested while one was running", overlaps));
      if (raw_while_held > 0)
        fail($sformatf("VEDRAW requested %0d times with ed_sample low", raw_while_held));
      if (sample_during_tone > 0)
        fail($sformatf("ed_sample high for %0d cycles with the tone on", sample_during_tone));
      if (short_pairs > 0)
        fail($sformatf("%0d tone pulses with fewer than %0d VED readings at a tone phase", short_pairs, PAIRS));
    end

    last_outputs = outputs();
    unknown_count = 0;
    for (int i = 0; i < OUTPUTS; i++)
      unknown_count += $isunknown(last_outputs[i]);
    if (unknown_count > 0)
      fail($sformatf("%0d outputs unknown at the end", unknown_count));
    if (COUNTED) begin
      if (busy !== 1'b0)
        fail("busy still set");
      if (tone_en !== 1'b0)
        fail("tone left on");
      if (tone_phase !== 1'b0)
        fail("tone left inverted");
      if (ed_sample !== 1'b1)
        fail("ed_sample low while idle");
    end
    finished = 1'b1;
  end

endmodule

// QUIET TESTS
// One healthy part on a quiet board, tested again and again in production mode with the reset windows,
// the reading noise and the hold's drift of its own corner on every VED and VEDREF reading. Each
// attempt turns the tone on once, so the tone pulses count the attempts and those that were retried.
module bist_quiet_part
  import bist_bench::*;
#(
  parameter int CASE_INDEX = 0,
  parameter int TESTS = 100,
  parameter int SEED = 1,
  parameter int SETTLE = 32,
  parameter int RETRIES = 3
) (
  input  logic        clk,
  input  logic        rst_n,
  output logic        finished,
  output logic [15:0] failures
);

  localparam int TEST_CYCLES = 4000;

  string case_name;
  real slowest_lag_ns;
  real vcs, ved, vedref, vedraw, refraw;
  real rfin, rfout, gain_db, supply_current;
  real noise_ved, noise_vedref, droop_ved, droop_vedref;
  logic noise_found = 1'b0;

  logic start = 1'b0;
  logic [9:0] adc_code;
  logic adc_valid, adc_start, tone_en, tone_phase, ed_sample;
  logic [1:0] adc_sel;
  logic [9:0] ratio;
  logic busy, done, pass, dead, overcurrent, detuned, no_tone, inconclusive, adc_error;
  logic no_reference, store_ok;
  int overlaps;

  // the model as the harness builds it, with no shift, scale or received signal
  localparam bit GAIN_FORCED = 0;
  localparam real FORCED_GAIN_DB = 0.0;
  localparam real GAIN_SHIFT_DB = 0.0;
  localparam real CURRENT_SCALE = 1.0;
  localparam real OFFSET_SCALE = 1.0;
  localparam real DETECTOR_SCALE = 1.0;
  localparam real REFERENCE_SCALE = 1.0;
  localparam real TONE_SCALE = 1.0;
  real source_emf = 0.0, source_offset_hz = 0.0, source_phase = 0.0, tone_emf;
  `include "bist_case.svh"
  `include "cases.svh"
  `undef BIST_CASE

  assign tone_emf = tone_en ? 0.25 * TONE_SCALE : 0.0;

  // mV rms a reading, and mV over 20 us of hold
  `define BIST_NOISE(index, name, ved_mv, vedref_mv, ved_droop_mv, vedref_droop_mv) \
    if (CASE_INDEX == index) begin \
      initial begin \
        noise_ved = 1e-3 * ved_mv; \
        noise_vedref = 1e-3 * vedref_mv; \
        droop_ved = 1e-3 * ved_droop_mv / 20.0e3; \
        droop_vedref = 1e-3 * vedref_droop_mv / 20.0e3; \
        noise_found = 1'b1; \
      end \
    end
  `include "reading_noise.svh"
  `undef BIST_NOISE

  bist_adc #(.GAIN_ERROR(0.0), .SEED(SEED)) adc (
    .clk(clk), .start(adc_start), .sel(adc_sel), .vcs(vcs), .ved(ved), .vedref(vedref), .vedraw(vedraw),
    .ed_sample(ed_sample), .noise_ved(noise_ved), .noise_vedref(noise_vedref),
    .droop_ved(droop_ved), .droop_vedref(droop_vedref),
    .code(adc_code), .valid(adc_valid), .overlaps(overlaps));

  bist_ctrl controller (
    .clk(clk), .rst_n(rst_n), .start(start), .mode(PRODUCTION),
    .own_ratio(10'd0), .own_valid(1'b0),
    .adc_code(adc_code), .adc_valid(adc_valid), .adc_start(adc_start), .adc_sel(adc_sel),
    .tone_en(tone_en), .tone_phase(tone_phase), .ed_sample(ed_sample),
    .window_load(1'b0), .vcs_lo(10'd0), .vcs_hi(10'd0), .ref_rise_min(10'd0),
    .ratio_lo(10'd0), .ratio_hi(10'd0), .field_lo(10'd0), .field_hi(10'd0),
    .noref_lo(10'd0), .noref_hi(10'd0),
    .settle_cycles(8'(SETTLE)), .retries(3'(RETRIES)),
    .ratio(ratio), .busy(busy), .done(done), .pass(pass), .dead(dead), .overcurrent(overcurrent),
    .detuned(detuned), .no_tone(no_tone), .inconclusive(inconclusive), .adc_error(adc_error),
    .no_reference(no_reference), .store_ok(store_ok));

  int attempts = 0;
  logic tone_last = 1'b0;

  always @(posedge clk) begin
    if (tone_en === 1'b1 && tone_last === 1'b0)
      attempts++;
    tone_last = tone_en;
  end

  int passed, flagged_detuned, undecided, other, retried, cycles, least, most;
  real rejected_share, estimate;

  initial begin
    finished = 1'b0;
    failures = 0;
    passed = 0;
    flagged_detuned = 0;
    undecided = 0;
    other = 0;
    least = 1023;
    most = 0;
    wait (rst_n === 1'b0);
    wait (rst_n === 1'b1);
    repeat (60) @(negedge clk);
    while ($time < 10.0 * slowest_lag_ns)
      @(negedge clk);
    if (!noise_found) begin
      failures = failures + 1;
      $display("FAIL %s/quiet: no reading noise for this case", case_name);
    end

    for (int test = 0; test < TESTS; test++) begin
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      cycles = 0;
      while (done !== 1'b1 && cycles < TEST_CYCLES) begin
        @(negedge clk);
        cycles++;
      end
      if (done !== 1'b1) begin
        failures = failures + 1;
        $display("FAIL %s/quiet: no verdict within %0d cycles in test %0d", case_name, TEST_CYCLES, test);
        break;
      end
      if (inconclusive)
        undecided++;
      else if (pass)
        passed++;
      else if (detuned)
        flagged_detuned++;
      else
        other++;
      if (!inconclusive) begin
        least = ratio < least ? ratio : least;
        most = ratio > most ? ratio : most;
      end
      repeat (4) @(negedge clk);
    end

    // an attempt is retried or ends inconclusive when it is rejected
    retried = attempts - (passed + flagged_detuned + other);
    rejected_share = attempts > 0 ? 1.0 * retried / attempts : 1.0;
    estimate = 100.0 * rejected_share ** (RETRIES + 1);
    $display("quiet %s: %0d tests, %0d pass, %0d detuned, %0d inconclusive, %0d other, ratio %0d..%0d; %0d attempts, %0d rejected; estimated inconclusive %0.4f %%",
             case_name, passed + flagged_detuned + undecided + other, passed, flagged_detuned, undecided, other,
             least, most, attempts, retried, estimate);
    finished = 1'b1;
  end

endmodule

// TOP
module bist_tb;
  import bist_bench::*;

  // The first harness pulls in cases.svh, which defines the count checked here.
  localparam int CASES = `BIST_CASE_COUNT;
  localparam int PARTS = `BIST_PART_COUNT;
  localparam int REFERENCES = `BIST_REFERENCE_COUNT;
  localparam int EACH_PART = 10;
  localparam int SPECIALS = 29;
  localparam int INTERFERERS = 24;
  localparam int HARNESSES = REFERENCES + EACH_PART * PARTS + SPECIALS + INTERFERERS;
  localparam int BOUND_CYCLES = 7000;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [HARNESSES-1:0] finished;
  logic [16*HARNESSES-1:0] failure_counts;
  logic [16*HARNESSES-1:0] unknown_counts;

  // the application's store of each reference's end-of-line reading
  logic [10*REFERENCES-1:0] stored_ratio;
  logic [REFERENCES-1:0] stored_valid;
  logic [REFERENCES-1:0] stored_ready;

  always #(CLOCK_NS / 2.0) clk = ~clk;

  initial begin
    #2 rst_n = 1'b0;
    #200 rst_n = 1'b1;
  end

  `define HARNESS_PORTS(number, slot) ( \
    .clk(clk), .rst_n(rst_n), \
    .stored_ratio(stored_ratio[10*(slot) +: 10]), .stored_valid(stored_valid[slot]), \
    .stored_ready(stored_ready[slot]), \
    .finished(finished[number]), .reading(), .storable(), \
    .failures(failure_counts[16*(number) +: 16]), \
    .reset_unknowns(unknown_counts[16*(number) +: 16]))

  // END-OF-LINE READINGS
  // The end-of-line test runs in field mode without a reading, and the application stores the
  // ratio only with store_ok.
  for (genvar k = 0; k < REFERENCES; k++) begin : reference
    bist_harness #(.CASE_INDEX(reference_case(k)), .SCENARIO("end_of_line"), .MODE(FIELD),
                   .ADC_GAIN_ERROR(0.01), .EXPECTED(PASS | NO_REFERENCE | STORE_OK)) end_of_line (
      .clk(clk), .rst_n(rst_n), .stored_ratio(10'd0), .stored_valid(1'b0), .stored_ready(1'b1),
      .finished(stored_ready[k]), .reading(stored_ratio[10*k +: 10]), .storable(stored_valid[k]),
      .failures(failure_counts[16*k +: 16]), .reset_unknowns(unknown_counts[16*k +: 16]));
    assign finished[k] = stored_ready[k];
  end

  // EACH CORNER AND CROSSING
  for (genvar p = 0; p < PARTS; p++) begin : part
    localparam int FIRST = REFERENCES + EACH_PART * p;
    localparam int C = part_case(p);
    localparam int R = part_reference(p);
    localparam real ALTERNATE = p % 2 ? -0.01 : 0.01;

    bist_harness #(.CASE_INDEX(C), .SCENARIO("healthy_production_adc_high"), .ADC_GAIN_ERROR(0.01))
      healthy_production_high `HARNESS_PORTS(FIRST, R);

    bist_harness #(.CASE_INDEX(C), .SCENARIO("healthy_production_adc_low"), .ADC_GAIN_ERROR(-0.01))
      healthy_production_low `HARNESS_PORTS(FIRST + 1, R);

    bist_harness #(.CASE_INDEX(C), .SCENARIO("healthy_field_adc_high"), .ADC_GAIN_ERROR(0.01),
                   .MODE(FIELD), .OWN(OWN_STORED))
      healthy_field_high `HARNESS_PORTS(FIRST + 2, R);

    bist_harness #(.CASE_INDEX(C), .SCENARIO("healthy_field_adc_low"), .ADC_GAIN_ERROR(-0.01),
                   .MODE(FIELD), .OWN(OWN_STORED))
      healthy_field_low `HARNESS_PORTS(FIRST + 3, R);

    bist_harness #(.CASE_INDEX(C), .SCENARIO("low_4db_production"), .ADC_GAIN_ERROR(ALTERNATE),
                   .GAIN_SHIFT_DB(-4.0), .EXPECTED(DETUNED))
      low_4db_production `HARNESS_PORTS(FIRST + 4, R);

    bist_harness #(.CASE_INDEX(C), .SCENARIO("low_3db_field"), .ADC_GAIN_ERROR(-ALTERNATE),
                   .MODE(FIELD), .OWN(OWN_STORED), .GAIN_SHIFT_DB(-3.0), .EXPECTED(DETUNED))
      low_3db_field `HARNESS_PORTS(FIRST + 5, R);

    bist_harness #(.CASE_INDEX(C), .SCENARIO("low_10db_production"), .ADC_GAIN_ERROR(ALTERNATE),
                   .GAIN_SHIFT_DB(-10.0), .EXPECTED(DETUNED))
      low_10db_production `HARNESS_PORTS(FIRST + 6, R);

    bist_harness #(.CASE_INDEX(C), .SCENARIO("dead"), .ADC_GAIN_ERROR(-ALTERNATE),
                   .CURRENT_SCALE(0.0), .OFFSET_SCALE(0.0), .GAIN_FORCED(1), .FORCED_GAIN_DB(-20.0),
                   .EXPECTED(DEAD))
      dead_part `HARNESS_PORTS(FIRST + 7, R);

    bist_harness #(.CASE_INDEX(C), .SCENARIO("overcurrent"), .ADC_GAIN_ERROR(ALTERNATE),
                   .CURRENT_SCALE(1.8), .EXPECTED(OVERCURRENT))
      overcurrent_part `HARNESS_PORTS(FIRST + 8, R);

    // An open RFOUT detector gives no rise, which blames the LNA but never reads as a pass.
    bist_harness #(.CASE_INDEX(C), .SCENARIO("broken_detector"), .ADC_GAIN_ERROR(-ALTERNATE),
                   .DETECTOR_SCALE(0.0), .EXPECTED(DETUNED))
      broken_detector_part `HARNESS_PORTS(FIRST + 9, R);
  end

  // SPECIAL CASES
  // Each runs on one part of the list, taken in turn, with the ADC gain error alternating.
  localparam int SPECIAL = REFERENCES + EACH_PART * PARTS;
  `define SPECIAL_CASE(number) .CASE_INDEX(part_case((number) % PARTS))
  `define SPECIAL_PORTS(number) `HARNESS_PORTS(SPECIAL + number, part_reference((number) % PARTS))
  `define OTHER_PORTS(number) `HARNESS_PORTS(SPECIAL + number, (part_reference((number) % PARTS) + REFERENCES / 2) % REFERENCES)

  bist_harness #(`SPECIAL_CASE(0), .SCENARIO("silent_adc"), .ADC_GAIN_ERROR(0.01),
                 .ADC_SILENT(1), .EXPECTED(ADC_ERROR), .TONE_MIN(0), .TONE_MAX(0))
    special_0 `SPECIAL_PORTS(0);

  bist_harness #(`SPECIAL_CASE(1), .SCENARIO("strong_steady"), .ADC_GAIN_ERROR(-0.01),
                 .INTERFERER(STEADY), .INTERFERER_DBM(-20.0),
                 .EXPECTED(INCONCLUSIVE), .TONE_MIN(4), .TONE_MAX(4))
    special_1 `SPECIAL_PORTS(1);

  bist_harness #(`SPECIAL_CASE(2), .SCENARIO("weak_steady"), .ADC_GAIN_ERROR(0.01),
                 .INTERFERER(STEADY), .INTERFERER_DBM(-35.0),
                 .ALTERNATIVE(INCONCLUSIVE), .TONE_MIN(1), .TONE_MAX(4))
    special_2 `SPECIAL_PORTS(2);

  bist_harness #(`SPECIAL_CASE(3), .SCENARIO("strong_starts"), .ADC_GAIN_ERROR(-0.01),
                 .INTERFERER(STARTS), .INTERFERER_DBM(-20.0),
                 .EXPECTED(INCONCLUSIVE), .TONE_MIN(4), .TONE_MAX(4))
    special_3 `SPECIAL_PORTS(3);

  bist_harness #(`SPECIAL_CASE(4), .SCENARIO("weak_starts"), .ADC_GAIN_ERROR(0.01),
                 .INTERFERER(STARTS), .INTERFERER_DBM(-35.0),
                 .ALTERNATIVE(INCONCLUSIVE), .TONE_MIN(2), .TONE_MAX(4))
    special_4 `SPECIAL_PORTS(4);

  bist_harness #(`SPECIAL_CASE(5), .SCENARIO("strong_stops"), .ADC_GAIN_ERROR(-0.01),
                 .INTERFERER(STOPS), .INTERFERER_DBM(-20.0), .TONE_MIN(2), .TONE_MAX(2))
    special_5 `SPECIAL_PORTS(5);

  bist_harness #(`SPECIAL_CASE(6), .SCENARIO("weak_stops"), .ADC_GAIN_ERROR(0.01),
                 .INTERFERER(STOPS), .INTERFERER_DBM(-35.0), .TONE_MIN(2), .TONE_MAX(2))
    special_6 `SPECIAL_PORTS(6);

  bist_harness #(`SPECIAL_CASE(7), .SCENARIO("strong_toggles"), .ADC_GAIN_ERROR(-0.01),
                 .INTERFERER(TOGGLES), .INTERFERER_DBM(-20.0),
                 .EXPECTED(INCONCLUSIVE), .TONE_MIN(4), .TONE_MAX(4))
    special_7 `SPECIAL_PORTS(7);

  bist_harness #(`SPECIAL_CASE(8), .SCENARIO("weak_toggles"), .ADC_GAIN_ERROR(0.01),
                 .INTERFERER(TOGGLES), .INTERFERER_DBM(-35.0),
                 .EXPECTED(INCONCLUSIVE), .TONE_MIN(4), .TONE_MAX(4))
    special_8 `SPECIAL_PORTS(8);

  bist_harness #(`SPECIAL_CASE(9), .SCENARIO("weak_starts_no_retry"), .ADC_GAIN_ERROR(-0.01),
                 .INTERFERER(STARTS), .INTERFERER_DBM(-35.0), .RETRIES(0), .EXPECTED(INCONCLUSIVE))
    special_9 `SPECIAL_PORTS(9);

  bist_harness #(`SPECIAL_CASE(10), .SCENARIO("low_10db_strong_stops"), .ADC_GAIN_ERROR(0.01),
                 .GAIN_SHIFT_DB(-10.0), .INTERFERER(STOPS), .INTERFERER_DBM(-20.0),
                 .EXPECTED(DETUNED), .TONE_MIN(2), .TONE_MAX(2))
    special_10 `SPECIAL_PORTS(10);

  bist_harness #(`SPECIAL_CASE(11), .SCENARIO("start_while_busy"), .ADC_GAIN_ERROR(-0.01),
                 .ACTION(START_WHILE_BUSY))
    special_11 `SPECIAL_PORTS(11);

  bist_harness #(`SPECIAL_CASE(12), .SCENARIO("reset_mid_test"), .ADC_GAIN_ERROR(0.01),
                 .ACTION(RESET_MID_TEST))
    special_12 `SPECIAL_PORTS(12);

  bist_harness #(`SPECIAL_CASE(13), .SCENARIO("open_windows"), .ADC_GAIN_ERROR(-0.01),
                 .ACTION(OPEN_WINDOWS), .EXPECTED(DETUNED))
    special_13 `SPECIAL_PORTS(13);

  bist_harness #(`SPECIAL_CASE(14), .SCENARIO("settle_zero"), .ADC_GAIN_ERROR(0.01),
                 .SETTLE(0), .COUNTED(0), .NOTE("settle_cycles below the sensor lags"))
    special_14 `SPECIAL_PORTS(14);

  bist_harness #(`SPECIAL_CASE(15), .SCENARIO("low_10db_burst_on_tone"), .ADC_GAIN_ERROR(-0.01),
                 .GAIN_SHIFT_DB(-10.0), .INTERFERER(BURST), .INTERFERER_DBM(-20.0), .COUNTED(0),
                 .NOTE("a burst inside the tone pulse leaves both tone-off readings quiet"))
    special_15 `SPECIAL_PORTS(15);

  bist_harness #(`SPECIAL_CASE(16), .SCENARIO("load_while_busy"), .ADC_GAIN_ERROR(0.01),
                 .ACTION(LOAD_WHILE_BUSY))
    special_16 `SPECIAL_PORTS(16);

  // A shorted source coil or Cinj raises the gain.
  bist_harness #(`SPECIAL_CASE(17), .SCENARIO("raised_3db_production"), .ADC_GAIN_ERROR(-0.01),
                 .GAIN_SHIFT_DB(3.0), .EXPECTED(DETUNED))
    special_17 `SPECIAL_PORTS(17);

  bist_harness #(`SPECIAL_CASE(18), .SCENARIO("raised_3db_field"), .ADC_GAIN_ERROR(0.01),
                 .MODE(FIELD), .OWN(OWN_STORED), .GAIN_SHIFT_DB(3.0), .EXPECTED(DETUNED))
    special_18 `SPECIAL_PORTS(18);

  bist_harness #(`SPECIAL_CASE(19), .SCENARIO("no_tone"), .ADC_GAIN_ERROR(-0.01),
                 .TONE_SCALE(0.0), .EXPECTED(NO_TONE))
    special_19 `SPECIAL_PORTS(19);

  bist_harness #(`SPECIAL_CASE(20), .SCENARIO("broken_refdet"), .ADC_GAIN_ERROR(0.01),
                 .REFERENCE_SCALE(0.0), .EXPECTED(NO_TONE))
    special_20 `SPECIAL_PORTS(20);

  // Codes 0 and 1023 are what an erased or never written store reads.
  bist_harness #(`SPECIAL_CASE(21), .SCENARIO("own_ratio_zero"), .ADC_GAIN_ERROR(-0.01),
                 .MODE(FIELD), .OWN(OWN_FIXED), .OWN_CODE(0), .OWN_VALID(1),
                 .EXPECTED(PASS | NO_REFERENCE | STORE_OK))
    special_21 `SPECIAL_PORTS(21);

  bist_harness #(`SPECIAL_CASE(22), .SCENARIO("own_ratio_top"), .ADC_GAIN_ERROR(0.01),
                 .MODE(FIELD), .OWN(OWN_FIXED), .OWN_CODE(1023), .OWN_VALID(1),
                 .EXPECTED(PASS | NO_REFERENCE | STORE_OK))
    special_22 `SPECIAL_PORTS(22);

  bist_harness #(`SPECIAL_CASE(23), .SCENARIO("own_ratio_not_valid"), .ADC_GAIN_ERROR(-0.01),
                 .MODE(FIELD), .OWN(OWN_FIXED), .OWN_CODE(RATIO_ONE), .OWN_VALID(0),
                 .EXPECTED(PASS | NO_REFERENCE | STORE_OK))
    special_23 `SPECIAL_PORTS(23);

  // The 2:1 circle moves the ratio from 0.44 to 1.76 times its 50 ohm value, so a reading
  // stored at either end of it and judged on a 50 ohm board is stale.
  bist_harness #(`SPECIAL_CASE(24), .SCENARIO("own_ratio_stale_circle_high"), .ADC_GAIN_ERROR(0.01),
                 .MODE(FIELD), .OWN(OWN_STORED), .OWN_SCALE(1.76), .FOLLOWS_BOUNDS(1))
    special_24 `SPECIAL_PORTS(24);

  bist_harness #(`SPECIAL_CASE(25), .SCENARIO("own_ratio_stale_circle_low"), .ADC_GAIN_ERROR(-0.01),
                 .MODE(FIELD), .OWN(OWN_STORED), .OWN_SCALE(0.44), .FOLLOWS_BOUNDS(1))
    special_25 `SPECIAL_PORTS(25);

  bist_harness #(`SPECIAL_CASE(26), .SCENARIO("own_ratio_other_part"), .ADC_GAIN_ERROR(0.01),
                 .MODE(FIELD), .OWN(OWN_STORED), .FOLLOWS_BOUNDS(1))
    special_26 `OTHER_PORTS(26);

  // A board fault at end of line must not be stored as the part's own reading.
  bist_harness #(`SPECIAL_CASE(27), .SCENARIO("end_of_line_low_12db"), .ADC_GAIN_ERROR(-0.01),
                 .MODE(FIELD), .GAIN_SHIFT_DB(-12.0), .EXPECTED(DETUNED | NO_REFERENCE))
    special_27 `SPECIAL_PORTS(27);

  bist_harness #(`SPECIAL_CASE(28), .SCENARIO("end_of_line_raised_9db"), .ADC_GAIN_ERROR(0.01),
                 .MODE(FIELD), .GAIN_SHIFT_DB(9.0), .EXPECTED(DETUNED | NO_REFERENCE))
    special_28 `SPECIAL_PORTS(28);

  // STEADY INTERFERERS
  // Field mode against the stored reading, a healthy part and one 6 dB low at each offset and
  // level. At 0 Hz the beat stands still, so both ends of its phase run: in phase, where the two
  // readings of a pair differ most, and in quadrature.
  localparam int INTERFERER_FIRST = SPECIAL + SPECIALS;

  `define INTERFERER_CASE(number, name, offset_hz, dbm, phase_deg, low) \
    bist_harness #(.CASE_INDEX(part_case((number) % PARTS)), .SCENARIO(name), \
                   .ADC_GAIN_ERROR((number) % 2 ? -0.01 : 0.01), .MODE(FIELD), .OWN(OWN_STORED), \
                   .GAIN_SHIFT_DB(low ? -6.0 : 0.0), .INTERFERER(STEADY), .INTERFERER_DBM(dbm), \
                   .INTERFERER_OFFSET_HZ(offset_hz), .INTERFERER_PHASE_DEG(phase_deg), \
                   .EXPECTED(low ? DETUNED : PASS), .ALTERNATIVE(INCONCLUSIVE), .TONE_MIN(1), .TONE_MAX(4)) \
      interferer_``number `HARNESS_PORTS(INTERFERER_FIRST + number, part_reference((number) % PARTS));

  // number, scenario, offset, level, phase, 6 dB low
  `INTERFERER_CASE(0, "healthy_50_dbm_0_hz_in_phase", 0.0, -50.0, 0.0, 0)
  `INTERFERER_CASE(1, "low_6db_50_dbm_0_hz_in_phase", 0.0, -50.0, 0.0, 1)
  `INTERFERER_CASE(2, "healthy_40_dbm_0_hz_in_phase", 0.0, -40.0, 0.0, 0)
  `INTERFERER_CASE(3, "low_6db_40_dbm_0_hz_in_phase", 0.0, -40.0, 0.0, 1)
  `INTERFERER_CASE(4, "healthy_50_dbm_0_hz_quadrature", 0.0, -50.0, 90.0, 0)
  `INTERFERER_CASE(5, "low_6db_50_dbm_0_hz_quadrature", 0.0, -50.0, 90.0, 1)
  `INTERFERER_CASE(6, "healthy_40_dbm_0_hz_quadrature", 0.0, -40.0, 90.0, 0)
  `INTERFERER_CASE(7, "low_6db_40_dbm_0_hz_quadrature", 0.0, -40.0, 90.0, 1)
  `INTERFERER_CASE(8, "healthy_50_dbm_20_khz", 20.0e3, -50.0, 0.0, 0)
  `INTERFERER_CASE(9, "low_6db_50_dbm_20_khz", 20.0e3, -50.0, 0.0, 1)
  `INTERFERER_CASE(10, "healthy_40_dbm_20_khz", 20.0e3, -40.0, 0.0, 0)
  `INTERFERER_CASE(11, "low_6db_40_dbm_20_khz", 20.0e3, -40.0, 0.0, 1)
  `INTERFERER_CASE(12, "healthy_50_dbm_95_khz", 95.0e3, -50.0, 0.0, 0)
  `INTERFERER_CASE(13, "low_6db_50_dbm_95_khz", 95.0e3, -50.0, 0.0, 1)
  `INTERFERER_CASE(14, "healthy_40_dbm_95_khz", 95.0e3, -40.0, 0.0, 0)
  `INTERFERER_CASE(15, "low_6db_40_dbm_95_khz", 95.0e3, -40.0, 0.0, 1)
  `INTERFERER_CASE(16, "healthy_50_dbm_1_mhz", 1.0e6, -50.0, 0.0, 0)
  `INTERFERER_CASE(17, "low_6db_50_dbm_1_mhz", 1.0e6, -50.0, 0.0, 1)
  `INTERFERER_CASE(18, "healthy_40_dbm_1_mhz", 1.0e6, -40.0, 0.0, 0)
  `INTERFERER_CASE(19, "low_6db_40_dbm_1_mhz", 1.0e6, -40.0, 0.0, 1)
  `INTERFERER_CASE(20, "healthy_50_dbm_5_mhz", 5.0e6, -50.0, 0.0, 0)
  `INTERFERER_CASE(21, "low_6db_50_dbm_5_mhz", 5.0e6, -50.0, 0.0, 1)
  `INTERFERER_CASE(22, "healthy_40_dbm_5_mhz", 5.0e6, -40.0, 0.0, 0)
  `INTERFERER_CASE(23, "low_6db_40_dbm_5_mhz", 5.0e6, -40.0, 0.0, 1)

  // SUMMARY
  int failures;
  int reset_unknowns;

  initial begin
    if (CASES < 1 || PARTS < 1)
      $display("FAIL bist_tb: the case list is empty");
    for (int cycle = 0; cycle < BOUND_CYCLES && !(&finished === 1'b1); cycle++)
      @(posedge clk);

    failures = CASES < 1 || PARTS < 1;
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

// QUIET TOP
// Simulated on its own, since the harnesses above keep stepping their models after they finish.
module bist_quiet;
  import bist_bench::*;

  localparam int CASES = `BIST_CASE_COUNT;
  localparam int TESTS = 100;
  localparam int BOUND_CYCLES = TESTS * 3000;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [CASES-1:0] finished;
  logic [16*CASES-1:0] failure_counts;

  always #(CLOCK_NS / 2.0) clk = ~clk;

  initial begin
    #2 rst_n = 1'b0;
    #200 rst_n = 1'b1;
  end

  // every case of the list, each with its own seed
  for (genvar c = 0; c < CASES; c++) begin : quiet
    bist_quiet_part #(.CASE_INDEX(c), .TESTS(TESTS), .SEED(1001 + c)) part (
      .clk(clk), .rst_n(rst_n), .finished(finished[c]), .failures(failure_counts[16*c +: 16]));
  end

  int failures;

  initial begin
    for (int cycle = 0; cycle < BOUND_CYCLES && !(&finished === 1'b1); cycle++)
      @(posedge clk);
    failures = 0;
    for (int k = 0; k < CASES; k++) begin
      if (finished[k] !== 1'b1) begin
        $display("FAIL bist_quiet: quiet part %0d did not finish within %0d cycles", k, BOUND_CYCLES);
        failures++;
      end
      failures += failure_counts[16*k +: 16];
    end
    $display("failures = %0d", failures);
    $display("bist_tb: end of run");
    $finish;
  end

endmodule
