// ------------------------------------------------------------------------------------------------
// todlc_lock_detector.sv   Lock and loss of lock from count and window
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module todlc_lock_detector
  import todlc_logic_pkg::*;
(
  input  logic                   ckl,
  input  logic                   ckl_reset_n,
  input  logic                   run,
  input  logic [COUNT_WIDTH-1:0] div_count,
  input  logic                   early,
  input  logic                   late,
  input  logic                   clear_acknowledge,
  output logic                   clear_request,
  output logic                   phase_held,
  output logic                   locked,
  output logic                   lock_lost
);

  typedef enum logic [2:0] {
    CHECK_IDLE,
    CHECK_CLEAR,
    CHECK_ARM,
    CHECK_QUALIFY,
    CHECK_LOCKED
  } check_t;

  check_t                 check;
  logic [TIMER_WIDTH-1:0] timer;
  logic [1:0]             windows;
  logic [COUNT_WIDTH-1:0] expected;
  logic [COUNT_WIDTH-1:0] reference;

  // ----------------------------------------------------------------------------------------------
  // DIV count against CKL cycles
  // ----------------------------------------------------------------------------------------------
  logic [COUNT_WIDTH-1:0] difference;
  logic [COUNT_WIDTH-1:0] offset;
  logic                   count_moved;
  logic                   window_missed;

  always_ff @(posedge ckl or negedge ckl_reset_n) begin
    if (!ckl_reset_n) expected <= '0;
    else              expected <= expected + COUNT_WIDTH'(REF_PER_CKL);
  end

  // Moved by two counts or more, either way
  assign difference    = div_count - expected;
  assign offset        = difference - reference + 1'b1;
  assign count_moved   = offset > COUNT_WIDTH'(2);
  assign window_missed = early | late;

  // ----------------------------------------------------------------------------------------------
  // Qualification and lock
  // ----------------------------------------------------------------------------------------------
  // The reference is taken when the flags are armed and again at lock, so that the slip allowed
  // while locked is two counts from the value at lock.
  always_ff @(posedge ckl or negedge ckl_reset_n) begin
    if (!ckl_reset_n) begin
      check         <= CHECK_IDLE;
      timer         <= '0;
      windows       <= '0;
      reference     <= '0;
      clear_request <= 1'b0;
      locked        <= 1'b0;
      lock_lost     <= 1'b0;
    end else if (!run) begin
      check         <= CHECK_IDLE;
      timer         <= '0;
      windows       <= '0;
      clear_request <= 1'b0;
      locked        <= 1'b0;
      lock_lost     <= 1'b0;
    end else begin
      lock_lost <= 1'b0;

      case (check)

        CHECK_IDLE: begin
          check         <= CHECK_CLEAR;
          clear_request <= 1'b1;
        end

        CHECK_CLEAR: begin
          if (clear_acknowledge) begin
            check         <= CHECK_ARM;
            clear_request <= 1'b0;
          end
        end

        CHECK_ARM: begin
          if (!clear_acknowledge) begin
            check     <= CHECK_QUALIFY;
            timer     <= '0;
            reference <= difference;
          end
        end

        CHECK_QUALIFY: begin
          timer <= timer + 1'b1;
          if (window_missed || count_moved) begin
            check         <= CHECK_CLEAR;
            clear_request <= 1'b1;
            windows       <= '0;
          end else if (timer == TIMER_WIDTH'(WINDOW_CYCLES - 1)) begin
            timer   <= '0;
            windows <= windows + 1'b1;
            if (windows == 2'(LOCK_WINDOWS - 1)) begin
              check     <= CHECK_LOCKED;
              reference <= difference;
              locked    <= 1'b1;
            end
          end
        end

        CHECK_LOCKED: begin
          if (window_missed || count_moved) begin
            check         <= CHECK_CLEAR;
            clear_request <= 1'b1;
            windows       <= '0;
            locked        <= 1'b0;
            lock_lost     <= 1'b1;
          end
        end

        default: check <= CHECK_IDLE;

      endcase
    end
  end

  assign phase_held = windows != 2'd0;

endmodule
