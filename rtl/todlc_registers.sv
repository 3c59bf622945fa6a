// ------------------------------------------------------------------------------------------------
// todlc_registers.sv   CTRL, BAND, ICP and STATUS registers
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module todlc_registers
  import todlc_logic_pkg::*;
(
  input  logic       ckl,
  input  logic       ckl_reset_n,

  input  logic [1:0] reg_addr,
  input  logic       reg_write,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  output logic       enable,
  output logic       chop_enable,
  output logic       half_rate,
  output logic       band_override,
  output logic       auto_recal,
  output logic [3:0] band_written,
  output logic [2:0] icp,

  input  logic [3:0] band_in_use,
  input  state_t     state,
  input  logic       locked,
  input  logic       cal_done,
  input  logic       cal_fail,
  input  logic       lock_lost,
  output logic       loss_of_lock
);

  localparam logic [1:0] ADDR_CTRL   = 2'd0;
  localparam logic [1:0] ADDR_BAND   = 2'd1;
  localparam logic [1:0] ADDR_ICP    = 2'd2;
  localparam logic [1:0] ADDR_STATUS = 2'd3;

  localparam int unsigned LOSS_BIT = 3;

  // ----------------------------------------------------------------------------------------------
  // Writes
  // ----------------------------------------------------------------------------------------------
  always_ff @(posedge ckl or negedge ckl_reset_n) begin
    if (!ckl_reset_n) begin
      enable        <= 1'b0;
      chop_enable   <= 1'b1;
      half_rate     <= 1'b0;
      band_override <= 1'b0;
      auto_recal    <= 1'b0;
      band_written  <= 4'd8;
      icp           <= 3'd3;
    end else if (reg_write) begin
      case (reg_addr)
        ADDR_CTRL: begin
          enable        <= reg_wdata[0];
          chop_enable   <= reg_wdata[1];
          half_rate     <= reg_wdata[2];
          band_override <= reg_wdata[3];
          auto_recal    <= reg_wdata[4];
        end
        ADDR_BAND: band_written <= reg_wdata[3:0];
        ADDR_ICP:  icp          <= reg_wdata[2:0];
        default: ;
      endcase
    end
  end

  // A loss in the same cycle as its clear wins, so a second loss is never lost
  always_ff @(posedge ckl or negedge ckl_reset_n) begin
    if (!ckl_reset_n) begin
      loss_of_lock <= 1'b0;
    end else if (lock_lost) begin
      loss_of_lock <= 1'b1;
    end else if (reg_write && reg_addr == ADDR_STATUS && reg_wdata[LOSS_BIT]) begin
      loss_of_lock <= 1'b0;
    end
  end

  // ----------------------------------------------------------------------------------------------
  // Reads
  // ----------------------------------------------------------------------------------------------
  always_comb begin
    case (reg_addr)
      ADDR_CTRL:   reg_rdata = {3'b000, auto_recal, band_override, half_rate, chop_enable, enable};
      ADDR_BAND:   reg_rdata = {4'b0000, band_in_use};
      ADDR_ICP:    reg_rdata = {5'b00000, icp};
      ADDR_STATUS: reg_rdata = {state, loss_of_lock, cal_fail, cal_done, locked};
      default:     reg_rdata = 8'h00;
    endcase
  end

endmodule
