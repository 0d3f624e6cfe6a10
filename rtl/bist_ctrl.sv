// Self-test controller that judges the LNA from Vcs and the ratio of the Ved rise to the reference rise, read through the housekeeping ADC.
module bist_ctrl #(
  parameter logic [7:0] TIMEOUT_CYCLES = 8'd200,    // longest wait for adc_valid
  parameter int PAIRS = 4                           // tone-on VED pairs, the second of each with the tone inverted
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       mode,               // 0 production, 1 field

  // stored reading
  input  logic [9:0] own_ratio,
  input  logic       own_valid,

  // housekeeping ADC, tone and difference stages
  input  logic [9:0] adc_code,
  input  logic       adc_valid,
  output logic       adc_start,
  output logic [1:0] adc_sel,            // 0 VCS, 1 VED, 2 VEDREF, 3 VEDRAW
  output logic       tone_en,
  output logic       tone_phase,
  output logic       ed_sample,

  // window registers
  input  logic       window_load,
  input  logic [9:0] vcs_lo,
  input  logic [9:0] vcs_hi,
  input  logic [9:0] ref_rise_min,
  input  logic [9:0] ratio_lo,
  input  logic [9:0] ratio_hi,
  input  logic [9:0] field_lo,           // 256ths of own_ratio
  input  logic [9:0] field_hi,
  input  logic [9:0] noref_lo,
  input  logic [9:0] noref_hi,

  // settings
  input  logic [7:0] settle_cycles,
  input  logic [2:0] retries,

  // status
  output logic [9:0] ratio,              // 256 for a rise equal to the reference rise
  output logic       busy,
  output logic       done,
  output logic       pass,
  output logic       dead,
  output logic       overcurrent,
  output logic       detuned,
  output logic       no_tone,
  output logic       inconclusive,
  output logic       adc_error,
  output logic       no_reference,
  output logic       store_ok
);

  `include "bist_windows.svh"

  localparam int READINGS = 2 * PAIRS;
  localparam int READING_W = $clog2(READINGS);
  localparam int SUM_W = $clog2(READINGS * 1023 + 1);
  localparam int RISE_W = SUM_W + 1;               // signed, in 1/READINGS of a code
  localparam int DIVISOR_W = SUM_W + 1;
  localparam int DIVIDEND_W = SUM_W + 10;

  // Fewer pairs leave a slow beat's cross term in the mean.
  if (PAIRS < 4) begin : pairs_check
    $error("bist_ctrl needs four or more tone-on pairs");
  end

  localparam logic [1:0] VCS = 2'd0;
  localparam logic [1:0] VED = 2'd1;
  localparam logic [1:0] VEDREF = 2'd2;
  localparam logic [1:0] VEDRAW = 2'd3;

  typedef enum logic [2:0] {IDLE, SETTLE, CONVERT, JUDGE, DIVIDE, VERDICT} state_t;

  // reading order of one attempt
  typedef enum logic [2:0] {
    VCS_FIRST,
    RAW_FIRST,
    VED_PEDESTAL,
    REF_PEDESTAL,
    VED_ON,
    REF_ON,
    RAW_SECOND,
    VCS_SECOND
  } step_t;

  state_t               state;
  step_t                step;
  step_t                next_step;
  logic [7:0]           count;
  logic [2:0]           attempt;
  logic                 discard;
  logic [READING_W-1:0] reading;

  logic                 field;
  logic [9:0]           own;

  logic [9:0] low_window;
  logic [9:0] high_window;
  logic [9:0] reference_window;
  logic [9:0] ratio_low_window;
  logic [9:0] ratio_high_window;
  logic [9:0] field_low_window;
  logic [9:0] field_high_window;
  logic [9:0] noref_low_window;
  logic [9:0] noref_high_window;

  logic [9:0]       vcs_first;
  logic [9:0]       vcs_second;
  logic [9:0]       raw_first;
  logic [9:0]       raw_second;
  logic [9:0]       ved_pedestal;
  logic [9:0]       ref_pedestal;
  logic [9:0]       ref_on;
  logic [9:0]       pair_first;
  logic [10:0]      pair_low;
  logic [10:0]      pair_high;
  logic [SUM_W-1:0] ved_sum;

  logic [DIVISOR_W-1:0] remainder;
  logic [9:0]           dividend_low;
  logic [9:0]           quotient;
  logic                 clamp_low;
  logic                 clamp_high;
  logic [3:0]           bits_left;
  logic [9:0]           own_bits;
  logic [19:0]          field_low_bound;
  logic [19:0]          field_high_bound;

  // STEP DECODE
  always_comb begin
    case (step)
      VCS_FIRST:    next_step = RAW_FIRST;
      RAW_FIRST:    next_step = VED_PEDESTAL;
      VED_PEDESTAL: next_step = REF_PEDESTAL;
      REF_PEDESTAL: next_step = VED_ON;
      VED_ON:       next_step = REF_ON;
      REF_ON:       next_step = RAW_SECOND;
      default:      next_step = VCS_SECOND;
    endcase
  end

  function automatic logic [1:0] channel_of(input step_t s);
    case (s)
      VCS_FIRST, VCS_SECOND:   return VCS;
      VED_PEDESTAL, VED_ON:    return VED;
      REF_PEDESTAL, REF_ON:    return VEDREF;
      default:                 return VEDRAW;
    endcase
  endfunction

  function automatic logic tone_of(input step_t s);
    return s == VED_ON || s == REF_ON;
  endfunction

  // The difference stages hold their tone-off sample from the pedestals until the tone is off again.
  function automatic logic sample_of(input step_t s);
    return s == VCS_FIRST || s == RAW_FIRST || s == RAW_SECOND || s == VCS_SECOND;
  endfunction

  function automatic logic [9:0] distance(input logic [9:0] a, input logic [9:0] b);
    return a >= b ? a - b : b - a;
  endfunction

  // JUDGEMENT
  // The Ved rise is kept as the sum of the tone-on readings less as many pedestals, so the mean
  // loses no bit; the divisor carries the same count.
  logic [10:0]                vcs_sum;
  logic [10:0]                pair_sum;
  logic signed [RISE_W-1:0]   ved_rise;
  logic signed [10:0]         ref_rise;
  logic [DIVIDEND_W-1:0]      dividend;
  logic [DIVISOR_W-1:0]       divisor;
  logic [DIVISOR_W:0]         trial;
  logic                       agree;
  logic                       loud;
  logic                       spread;
  logic                       low_current;
  logic                       high_current;
  logic                       low_reference;
  logic [9:0]                 ratio_code;
  logic [19:0]                scaled_ratio;
  logic                       outside;

  // ratio = round(256 * rise / reference) = floor((512 * rise + d) / 2d), d = READINGS * reference
  assign divisor = DIVISOR_W'(2 * READINGS) * DIVISOR_W'(ref_rise[9:0]);
  assign dividend = {ved_rise[SUM_W-1:0], 9'b0} + DIVIDEND_W'(divisor >> 1);
  assign trial = {remainder, dividend_low[9]};

  always_comb begin
    vcs_sum = {1'b0, vcs_first} + {1'b0, vcs_second};
    pair_sum = {1'b0, pair_first} + {1'b0, adc_code};
    ved_rise = RISE_W'(ved_sum) - RISE_W'(READINGS * ved_pedestal);
    ref_rise = {1'b0, ref_on} - {1'b0, ref_pedestal};

    agree = distance(vcs_first, vcs_second) <= AGREE_CODES && distance(raw_first, raw_second) <= AGREE_CODES;
    loud = raw_first > VED_QUIET_MAX || raw_second > VED_QUIET_MAX;
    spread = pair_high - pair_low > {GUARD_CODES, 1'b0};

    low_current = vcs_sum < {low_window, 1'b0};
    high_current = vcs_sum > {high_window, 1'b0};
    low_reference = ref_rise < $signed({1'b0, reference_window});

    ratio_code = clamp_low ? 10'd0 : clamp_high ? 10'd1023 : quotient;
    scaled_ratio = {2'b00, ratio_code, 8'b0};
    if (!field)
      outside = ratio_code < ratio_low_window || ratio_code > ratio_high_window;
    else if (!no_reference)
      outside = scaled_ratio < field_low_bound || scaled_ratio > field_high_bound;
    else
      outside = ratio_code < noref_low_window || ratio_code > noref_high_window;
  end

  // WINDOW REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_window <= VCS_LO_RESET;
      high_window <= VCS_HI_RESET;
      reference_window <= REF_RISE_MIN_RESET;
      ratio_low_window <= RATIO_LO_RESET;
      ratio_high_window <= RATIO_HI_RESET;
      field_low_window <= FIELD_LO_RESET;
      field_high_window <= FIELD_HI_RESET;
      noref_low_window <= NOREF_LO_RESET;
      noref_high_window <= NOREF_HI_RESET;
    end else if (window_load && state == IDLE) begin
      low_window <= vcs_lo;
      high_window <= vcs_hi;
      reference_window <= ref_rise_min;
      ratio_low_window <= ratio_lo;
      ratio_high_window <= ratio_hi;
      field_low_window <= field_lo;
      field_high_window <= field_hi;
      noref_low_window <= noref_lo;
      noref_high_window <= noref_hi;
    end
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      step <= VCS_FIRST;
      count <= '0;
      attempt <= '0;
      discard <= 1'b0;
      reading <= '0;
      field <= 1'b0;
      own <= '0;
      adc_start <= 1'b0;
      adc_sel <= VCS;
      tone_en <= 1'b0;
      tone_phase <= 1'b0;
      ed_sample <= 1'b1;
      ratio <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      pass <= 1'b0;
      dead <= 1'b0;
      overcurrent <= 1'b0;
      detuned <= 1'b0;
      no_tone <= 1'b0;
      inconclusive <= 1'b0;
      adc_error <= 1'b0;
      no_reference <= 1'b0;
      store_ok <= 1'b0;
      vcs_first <= '0;
      vcs_second <= '0;
      raw_first <= '0;
      raw_second <= '0;
      ved_pedestal <= '0;
      ref_pedestal <= '0;
      ref_on <= '0;
      pair_first <= '0;
      pair_low <= '0;
      pair_high <= '0;
      ved_sum <= '0;
      remainder <= '0;
      dividend_low <= '0;
      quotient <= '0;
      clamp_low <= 1'b0;
      clamp_high <= 1'b0;
      bits_left <= '0;
      own_bits <= '0;
      field_low_bound <= '0;
      field_high_bound <= '0;
    end else begin
      adc_start <= 1'b0;
      done <= 1'b0;

      case (state)
        IDLE: begin
          if (start) begin
            busy <= 1'b1;
            pass <= 1'b0;
            dead <= 1'b0;
            overcurrent <= 1'b0;
            detuned <= 1'b0;
            no_tone <= 1'b0;
            inconclusive <= 1'b0;
            adc_error <= 1'b0;
            store_ok <= 1'b0;
            ratio <= '0;
            // Codes 0 and 1023 are never a stored reading: they are what an erased or unwritten store reads.
            field <= mode;
            own <= own_ratio;
            no_reference <= mode && !(own_valid && own_ratio != 10'd0 && own_ratio != 10'd1023);
            attempt <= '0;
            step <= VCS_FIRST;
            reading <= '0;
            ved_sum <= '0;
            adc_sel <= VCS;
            tone_en <= 1'b0;
            tone_phase <= 1'b0;
            ed_sample <= 1'b1;
            count <= '0;
            // The first conversion of a test is thrown away as after a channel change, because the
            // ADC may still hold the channel it sampled last.
            discard <= 1'b1;
            state <= SETTLE;
          end
        end

        SETTLE: begin
          if (count == settle_cycles) begin
            adc_start <= 1'b1;
            count <= '0;
            state <= CONVERT;
          end else begin
            count <= count + 8'd1;
          end
        end

        CONVERT: begin
          if (adc_valid) begin
            count <= '0;
            if (discard) begin
              discard <= 1'b0;
              adc_start <= 1'b1;
            end else begin
              case (step)
                VCS_FIRST:    vcs_first <= adc_code;
                RAW_FIRST:    raw_first <= adc_code;
                VED_PEDESTAL: ved_pedestal <= adc_code;
                REF_PEDESTAL: ref_pedestal <= adc_code;
                REF_ON:       ref_on <= adc_code;
                RAW_SECOND:   raw_second <= adc_code;
                VCS_SECOND:   vcs_second <= adc_code;
                default: begin
                  ved_sum <= ved_sum + SUM_W'(adc_code);
                  if (!reading[0]) begin
                    pair_first <= adc_code;
                  end else if (reading == READING_W'(1)) begin
                    pair_low <= pair_sum;
                    pair_high <= pair_sum;
                  end else begin
                    if (pair_sum < pair_low)
                      pair_low <= pair_sum;
                    if (pair_sum > pair_high)
                      pair_high <= pair_sum;
                  end
                end
              endcase

              if (step == VCS_SECOND) begin
                state <= JUDGE;
              end else if (step == VED_ON && reading != READING_W'(READINGS - 1)) begin
                reading <= reading + 1'b1;
                tone_phase <= !tone_phase;
                state <= SETTLE;
              end else begin
                step <= next_step;
                adc_sel <= channel_of(next_step);
                tone_en <= tone_of(next_step);
                tone_phase <= 1'b0;
                ed_sample <= sample_of(next_step);
                discard <= channel_of(next_step) != adc_sel;
                state <= SETTLE;
              end
            end
          end else if (count == TIMEOUT_CYCLES) begin
            tone_en <= 1'b0;
            tone_phase <= 1'b0;
            ed_sample <= 1'b1;
            adc_error <= 1'b1;
            busy <= 1'b0;
            done <= 1'b1;
            state <= IDLE;
          end else begin
            count <= count + 8'd1;
          end
        end

        JUDGE: begin
          if (!agree || loud || spread) begin
            if (attempt == retries) begin
              inconclusive <= 1'b1;
              busy <= 1'b0;
              done <= 1'b1;
              state <= IDLE;
            end else begin
              attempt <= attempt + 3'd1;
              step <= VCS_FIRST;
              reading <= '0;
              ved_sum <= '0;
              count <= '0;
              state <= SETTLE;
            end
          end else begin
            // The divider and the field bounds always take their ten cycles; a ratio below 0 or
            // past the top code is clamped afterwards.
            clamp_low <= ved_rise <= 0 || ref_rise <= 0;
            clamp_high <= dividend[DIVIDEND_W-1:10] >= DIVIDEND_W'(divisor);
            remainder <= DIVISOR_W'(dividend >> 10);
            dividend_low <= dividend[9:0];
            quotient <= '0;
            own_bits <= own;
            field_low_bound <= '0;
            field_high_bound <= '0;
            bits_left <= 4'd10;
            state <= DIVIDE;
          end
        end

        // One quotient bit and one bit of own_ratio a cycle, both from the top.
        DIVIDE: begin
          if (trial >= {1'b0, divisor}) begin
            remainder <= DIVISOR_W'(trial - {1'b0, divisor});
            quotient <= {quotient[8:0], 1'b1};
          end else begin
            remainder <= trial[DIVISOR_W-1:0];
            quotient <= {quotient[8:0], 1'b0};
          end
          dividend_low <= {dividend_low[8:0], 1'b0};
          field_low_bound <= {field_low_bound[18:0], 1'b0} + (own_bits[9] ? 20'(field_low_window) : 20'd0);
          field_high_bound <= {field_high_bound[18:0], 1'b0} + (own_bits[9] ? 20'(field_high_window) : 20'd0);
          own_bits <= {own_bits[8:0], 1'b0};
          bits_left <= bits_left - 4'd1;
          if (bits_left == 4'd1)
            state <= VERDICT;
        end

        // A dead amplifier has no gain either, and a missing tone leaves nothing to compare, so
        // neither reports the ratio as detuned.
        VERDICT: begin
          ratio <= ratio_code;
          dead <= low_current;
          overcurrent <= high_current;
          no_tone <= low_reference;
          detuned <= outside && !low_current && !low_reference;
          pass <= !low_current && !high_current && !low_reference && !outside;
          store_ok <= field && no_reference && !low_current && !high_current && !low_reference && !outside;
          busy <= 1'b0;
          done <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
