// Self-test controller that judges the LNA from Vcs and the Ved tone rise read through the housekeeping ADC.
module bist_ctrl #(
  parameter logic [7:0] TIMEOUT_CYCLES = 8'd200     // longest wait for adc_valid
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,

  // housekeeping ADC and tone
  input  logic [9:0] adc_code,
  input  logic       adc_valid,
  output logic       adc_start,
  output logic       adc_sel,            // 0 VCS, 1 VED
  output logic       tone_en,

  // window registers
  input  logic       window_load,
  input  logic [9:0] vcs_lo,
  input  logic [9:0] vcs_hi,
  input  logic [9:0] ved_rise_min,

  // settings
  input  logic [7:0] settle_cycles,
  input  logic [2:0] retries,

  // status
  output logic       busy,
  output logic       done,
  output logic       pass,
  output logic       dead,
  output logic       overcurrent,
  output logic       detuned,
  output logic       inconclusive,
  output logic       adc_error
);

  `include "bist_windows.svh"

  typedef enum logic [1:0] {IDLE, SETTLE, CONVERT, JUDGE} state_t;

  // reading order of one attempt
  typedef enum logic [2:0] {
    VCS_OFF_FIRST,
    VED_OFF_FIRST,
    VED_ON,
    VED_OFF_SECOND,
    VCS_OFF_SECOND
  } step_t;

  state_t     state;
  step_t      step;
  step_t      next_step;
  logic [7:0] count;
  logic [2:0] attempt;
  logic       discard;

  logic [9:0] low_window;
  logic [9:0] high_window;
  logic [9:0] rise_window;

  logic [9:0] vcs_first;
  logic [9:0] vcs_second;
  logic [9:0] ved_first;
  logic [9:0] ved_on;
  logic [9:0] ved_second;

  // STEP DECODE
  always_comb begin
    case (step)
      VCS_OFF_FIRST:  next_step = VED_OFF_FIRST;
      VED_OFF_FIRST:  next_step = VED_ON;
      VED_ON:         next_step = VED_OFF_SECOND;
      default:        next_step = VCS_OFF_SECOND;
    endcase
  end

  function automatic logic channel_of(input step_t s);
    return s == VED_OFF_FIRST || s == VED_ON || s == VED_OFF_SECOND;
  endfunction

  function automatic logic [9:0] distance(input logic [9:0] a, input logic [9:0] b);
    return a >= b ? a - b : b - a;
  endfunction

  // JUDGEMENT
  // Sums and the doubled tone-on code stand in for the means, so no bit is lost to rounding.
  logic [10:0]        vcs_sum;
  logic [10:0]        ved_sum;
  logic signed [12:0] ved_rise_doubled;
  logic               agree;
  logic               loud;
  logic               low_current;
  logic               high_current;
  logic               low_rise;

  always_comb begin
    vcs_sum = {1'b0, vcs_first} + {1'b0, vcs_second};
    ved_sum = {1'b0, ved_first} + {1'b0, ved_second};
    ved_rise_doubled = $signed({2'b00, ved_on, 1'b0}) - $signed({2'b00, ved_sum});
    agree = distance(vcs_first, vcs_second) <= AGREE_CODES && distance(ved_first, ved_second) <= AGREE_CODES;
    loud = ved_first > VED_QUIET_MAX || ved_second > VED_QUIET_MAX;
    low_current = vcs_sum < {low_window, 1'b0};
    high_current = vcs_sum > {high_window, 1'b0};
    low_rise = ved_rise_doubled < $signed({2'b00, rise_window, 1'b0});
  end

  // WINDOW REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_window <= VCS_LO_RESET;
      high_window <= VCS_HI_RESET;
      rise_window <= VED_RISE_MIN_RESET;
    end else if (window_load && state == IDLE) begin
      low_window <= vcs_lo;
      high_window <= vcs_hi;
      rise_window <= ved_rise_min;
    end
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      step <= VCS_OFF_FIRST;
      count <= '0;
      attempt <= '0;
      discard <= 1'b0;
      adc_start <= 1'b0;
      adc_sel <= 1'b0;
      tone_en <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      pass <= 1'b0;
      dead <= 1'b0;
      overcurrent <= 1'b0;
      detuned <= 1'b0;
      inconclusive <= 1'b0;
      adc_error <= 1'b0;
      vcs_first <= '0;
      vcs_second <= '0;
      ved_first <= '0;
      ved_on <= '0;
      ved_second <= '0;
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
            inconclusive <= 1'b0;
            adc_error <= 1'b0;
            attempt <= '0;
            step <= VCS_OFF_FIRST;
            adc_sel <= 1'b0;
            tone_en <= 1'b0;
            count <= '0;
            // The first conversion of a test is thrown away as after a channel
            // change, because the ADC may still hold the channel it sampled last.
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
                VCS_OFF_FIRST:  vcs_first <= adc_code;
                VED_OFF_FIRST:  ved_first <= adc_code;
                VED_ON:         ved_on <= adc_code;
                VED_OFF_SECOND: ved_second <= adc_code;
                default:        vcs_second <= adc_code;
              endcase
              if (step == VCS_OFF_SECOND) begin
                state <= JUDGE;
              end else begin
                step <= next_step;
                adc_sel <= channel_of(next_step);
                tone_en <= next_step == VED_ON;
                discard <= channel_of(next_step) != adc_sel;
                state <= SETTLE;
              end
            end
          end else if (count == TIMEOUT_CYCLES) begin
            tone_en <= 1'b0;
            adc_error <= 1'b1;
            busy <= 1'b0;
            done <= 1'b1;
            state <= IDLE;
          end else begin
            count <= count + 8'd1;
          end
        end

        JUDGE: begin
          if (!agree || loud) begin
            if (attempt == retries) begin
              inconclusive <= 1'b1;
              busy <= 1'b0;
              done <= 1'b1;
              state <= IDLE;
            end else begin
              attempt <= attempt + 3'd1;
              step <= VCS_OFF_FIRST;
              count <= '0;
              state <= SETTLE;
            end
          end else begin
            // A dead amplifier has no gain either, and its low rise is not reported.
            dead <= low_current;
            overcurrent <= high_current;
            detuned <= low_rise && !low_current;
            pass <= !low_current && !high_current && !low_rise;
            busy <= 1'b0;
            done <= 1'b1;
            state <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
