// ------------------------------------------------------------------------------------------------
// todlc_sequencer.sv   Start-up, calibration and release of the loop
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module todlc_sequencer
  import todlc_logic_pkg::*;
(
  input  logic                   ckl,
  input  logic                   ckl_reset_n,
  input  logic                   ref_clk,
  input  logic                   ref_reset_n,

  input  logic                   enable,
  input  logic                   chop_enable,
  input  logic                   band_override,
  input  logic                   auto_recal,
  input  logic [COUNT_WIDTH-1:0] div_count,

  output logic                   search_run,
  input  logic                   search_done,
  input  logic                   search_fail,

  output logic                   lock_run,
  input  logic                   phase_held,
  input  logic                   locked,
  input  logic                   lock_lost,

  output state_t                 state,
  output logic                   bias_en,
  output logic                   preset,
  output logic                   cp_en,
  output logic                   ch_en,
  output logic                   div_hold,
  output logic                   cal_done,
  output logic                   cal_fail
);

  logic [SEQUENCE_TIMER_WIDTH-1:0] timer;
  logic [COUNT_WIDTH-1:0]          held_count;
  logic                            hold_request;

  // ----------------------------------------------------------------------------------------------
  // Next state
  // ----------------------------------------------------------------------------------------------
  state_t next;
  logic   elapsed;

  always_comb begin
    case (state)
      STATE_BIAS:    elapsed = timer == SEQUENCE_TIMER_WIDTH'(BIAS_CYCLES - 1);
      STATE_SETTLE:  elapsed = timer == SEQUENCE_TIMER_WIDTH'(SETTLE_CYCLES - 1);
      STATE_PRESET:  elapsed = timer == SEQUENCE_TIMER_WIDTH'(PRESET_CYCLES - 1);
      STATE_HOLD,
      STATE_RELEASE: elapsed = timer == SEQUENCE_TIMER_WIDTH'(HOLD_CYCLES - 1);
      STATE_PULL_IN: elapsed = timer == SEQUENCE_TIMER_WIDTH'(PULL_IN_CYCLES - 1);
      default:       elapsed = 1'b0;
    endcase
  end

  always_comb begin
    next = state;
    if (!enable) begin
      next = STATE_IDLE;
    end else begin
      case (state)
        STATE_IDLE:    next = STATE_BIAS;
        STATE_BIAS:    if (elapsed) next = STATE_SETTLE;
        STATE_SETTLE:  if (elapsed) next = STATE_PRESET;
        STATE_PRESET:  if (elapsed && band_override) next = STATE_HOLD;
                       else if (elapsed)         next = STATE_SEARCH;
        STATE_SEARCH:  if (search_done && search_fail) next = STATE_FAILED;
                       else if (search_done)          next = STATE_HOLD;
        STATE_HOLD:    if (elapsed) next = STATE_RELEASE;
        STATE_RELEASE: if (elapsed) next = STATE_ALIGN;
        STATE_ALIGN:   if (div_count != held_count) next = STATE_PULL_IN;
        STATE_PULL_IN: if (locked)                     next = STATE_LOCKED;
                       else if (elapsed && auto_recal) next = STATE_PRESET;
                       else if (elapsed)               next = STATE_STALLED;
        STATE_STALLED: if (locked)          next = STATE_LOCKED;
                       else if (auto_recal) next = STATE_PRESET;
        STATE_LOCKED:  if (lock_lost && auto_recal) next = STATE_PRESET;
                       else if (lock_lost)         next = STATE_PULL_IN;
        STATE_FAILED:  next = STATE_FAILED;
        default:       next = STATE_IDLE;
      endcase
    end
  end

  logic next_preset;
  logic next_pumping;

  assign next_preset  = next == STATE_PRESET || next == STATE_SEARCH || next == STATE_HOLD
                     || next == STATE_FAILED;
  assign next_pumping = next == STATE_PULL_IN || next == STATE_LOCKED || next == STATE_STALLED;

  // The lock detector runs from the next state, so that locked falls in the same cycle as the
  // state and the other outputs when enable is cleared.
  assign lock_run = next_pumping;

  // ----------------------------------------------------------------------------------------------
  // State, timer and outputs
  // ----------------------------------------------------------------------------------------------
  // Outputs are decoded from the next state into flops, so no decoding glitch reaches the bias,
  // the filter switches or the pump.
  always_ff @(posedge ckl or negedge ckl_reset_n) begin
    if (!ckl_reset_n) begin
      state        <= STATE_IDLE;
      timer        <= '0;
      held_count   <= '0;
      bias_en      <= 1'b0;
      preset       <= 1'b0;
      hold_request <= 1'b0;
      cp_en        <= 1'b0;
      ch_en        <= 1'b0;
      search_run   <= 1'b0;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      state <= next;
      timer <= (next == state) ? timer + 1'b1 : '0;

      // DIV stands still while held
      if (state == STATE_RELEASE) held_count <= div_count;

      bias_en      <= next != STATE_IDLE;
      preset       <= next_preset;
      hold_request <= next == STATE_HOLD || next == STATE_RELEASE;
      search_run   <= next == STATE_SEARCH;
      cp_en        <= next_pumping;
      ch_en        <= next_pumping && chop_enable && phase_held;

      // calibration status
      if (next == STATE_IDLE || (next == STATE_PRESET && state != STATE_PRESET)) begin
        cal_done <= 1'b0;
        cal_fail <= 1'b0;
      end else if (state == STATE_PRESET && next == STATE_HOLD) begin
        cal_done <= 1'b1;
      end else if (state == STATE_SEARCH && search_done) begin
        cal_done <= !search_fail;
        cal_fail <=  search_fail;
      end
    end
  end

  // ----------------------------------------------------------------------------------------------
  // Divider hold, REF domain
  // ----------------------------------------------------------------------------------------------
  // Request from CKL through two REF flops, whose second flop drives HOLD, so the divider is let
  // go on a REF edge
  todlc_sync hold_sync (.clock(ref_clk), .reset_n(ref_reset_n), .data(hold_request),
                        .synced(div_hold));

endmodule
