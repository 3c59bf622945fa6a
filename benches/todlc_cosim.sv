// ------------------------------------------------------------------------------------------------
// todlc_cosim.sv   Logic in its d_cosim container for the loop run
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, listed most significant bit first in the deck.
module todlc_cosim
  import todlc_logic_pkg::*;
#(
  parameter int unsigned BAND = 8
) (
  input  logic [3:0]  sense,
  output logic [16:0] drive
);

  logic       ckl;
  logic       ref_clk;
  logic       div;
  logic       rst_n;
  logic [7:0] reg_rdata;

  assign {rst_n, div, ref_clk, ckl} = sense;

  // ----------------------------------------------------------------------------------------------
  // Logic
  // ----------------------------------------------------------------------------------------------
  todlc_logic core (
    .ckl          (ckl),
    .ref_clk      (ref_clk),
    .div          (div),
    .rst_n        (rst_n),
    .reg_addr     (2'd0),
    .reg_write    (1'b0),
    .reg_wdata    (8'h00),
    .reg_rdata    (reg_rdata),
    .bias_en      (drive[0]),
    .preset       (drive[1]),
    .band         (drive[5:2]),
    .icp          (drive[8:6]),
    .cp_en        (drive[9]),
    .ch_en        (drive[10]),
    .half_rate    (drive[11]),
    .div_hold     (drive[12]),
    .locked       (drive[13]),
    .cal_done     (drive[14]),
    .cal_fail     (drive[15]),
    .loss_of_lock (drive[16])
  );

  // ----------------------------------------------------------------------------------------------
  // Start in the last preset cycle
  // ----------------------------------------------------------------------------------------------
  // The band search takes about 20 us on transistors, so the run begins where the sequencer
  // leaves its preset state with the searched band written over BAND. The analog side starts
  // from an operating point that has the bias on and the filter preset. The forces hold through
  // the power-on reset and are let go on a falling CKL edge once the CKL reset has been released,
  // so that no flop samples a half-released state.
  initial begin
    force core.registers.enable        = 1'b1;
    force core.registers.chop_enable   = 1'b1;
    force core.registers.band_override = 1'b1;
    force core.registers.band_written  = 4'(BAND);
    force core.band                    = 4'(BAND);
    force core.sequencer.state         = STATE_PRESET;
    force core.sequencer.timer         = TIMER_WIDTH'(PRESET_CYCLES - 1);
    force core.sequencer.bias_en       = 1'b1;
    force core.sequencer.preset        = 1'b1;

    wait (core.ckl_reset_n === 1'b1);
    @(negedge ckl);

    release core.registers.enable;
    release core.registers.chop_enable;
    release core.registers.band_override;
    release core.registers.band_written;
    release core.band;
    release core.sequencer.state;
    release core.sequencer.timer;
    release core.sequencer.bias_en;
    release core.sequencer.preset;
  end

endmodule
