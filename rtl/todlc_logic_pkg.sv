// ------------------------------------------------------------------------------------------------
// todlc_logic_pkg.sv   Timing constants and states of the logic
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

package todlc_logic_pkg;

  // ----------------------------------------------------------------------------------------------
  // Intervals in CKL cycles of 25.6 ns, rounded up
  // ----------------------------------------------------------------------------------------------
  localparam int unsigned BIAS_CYCLES        = 79;    // 2 us
  localparam int unsigned SETTLE_CYCLES      = 40;    // 1 us
  localparam int unsigned PRESET_CYCLES      = 20;    // 0.5 us
  localparam int unsigned BAND_SETTLE_CYCLES = 20;    // 0.5 us
  localparam int unsigned COUNT_CYCLES       = 128;   // 512 reference cycles
  localparam int unsigned WINDOW_CYCLES      = 64;    // 256 reference cycles
  localparam int unsigned HOLD_CYCLES        = 4;     // 102 ns
  localparam int unsigned PULL_IN_CYCLES     = 1024;  // 26.2 us

  // Wide enough for the longest interval of the search and the lock detector
  localparam int unsigned TIMER_WIDTH = $clog2(COUNT_CYCLES > BIAS_CYCLES ? COUNT_CYCLES
                                                                          : BIAS_CYCLES);

  // The sequencer alone times the pull-in
  localparam int unsigned SEQUENCE_TIMER_WIDTH = $clog2(PULL_IN_CYCLES);

  // ----------------------------------------------------------------------------------------------
  // Counts
  // ----------------------------------------------------------------------------------------------
  localparam int unsigned COUNT_WIDTH     = 10;
  localparam int unsigned COUNT_TARGET    = 512;
  localparam int unsigned COUNT_TOLERANCE = 5;
  localparam int unsigned REF_PER_CKL     = 4;
  localparam int unsigned LOCK_WINDOWS    = 3;

  // ----------------------------------------------------------------------------------------------
  // Sequencer states, as read in STATUS[7:4]
  // ----------------------------------------------------------------------------------------------
  typedef enum logic [3:0] {
    STATE_IDLE    = 4'd0,
    STATE_BIAS    = 4'd1,
    STATE_SETTLE  = 4'd2,
    STATE_PRESET  = 4'd3,
    STATE_SEARCH  = 4'd4,
    STATE_HOLD    = 4'd5,
    STATE_RELEASE = 4'd6,
    STATE_ALIGN   = 4'd7,
    STATE_PULL_IN = 4'd8,
    STATE_LOCKED  = 4'd9,
    STATE_FAILED  = 4'd10,
    STATE_STALLED = 4'd11
  } state_t;

endpackage
