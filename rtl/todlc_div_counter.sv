// ------------------------------------------------------------------------------------------------
// todlc_div_counter.sv   Free-running DIV count brought into CKL
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module todlc_div_counter
  import todlc_logic_pkg::*;
(
  input  logic                   div,
  input  logic                   div_reset_n,
  input  logic                   ckl,
  input  logic                   ckl_reset_n,
  output logic [COUNT_WIDTH-1:0] count
);

  // ----------------------------------------------------------------------------------------------
  // DIV domain
  // ----------------------------------------------------------------------------------------------
  logic [COUNT_WIDTH-1:0] binary;
  logic [COUNT_WIDTH-1:0] binary_next;
  logic [COUNT_WIDTH-1:0] gray;

  assign binary_next = binary + 1'b1;

  always_ff @(posedge div or negedge div_reset_n) begin
    if (!div_reset_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // ----------------------------------------------------------------------------------------------
  // CKL domain
  // ----------------------------------------------------------------------------------------------
  logic [COUNT_WIDTH-1:0] gray_first;
  logic [COUNT_WIDTH-1:0] gray_synced;

  // Gray code across DIV to CKL, so that a sample is the old count or the new one
  always_ff @(posedge ckl or negedge ckl_reset_n) begin
    if (!ckl_reset_n) begin
      gray_first  <= '0;
      gray_synced <= '0;
    end else begin
      gray_first  <= gray;
      gray_synced <= gray_first;
    end
  end

  // Gray to binary
  always_comb begin
    for (int i = 0; i < COUNT_WIDTH; i++) count[i] = ^(gray_synced >> i);
  end

endmodule
