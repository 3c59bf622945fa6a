// ------------------------------------------------------------------------------------------------
// todlc_refdiv4_model.sv   Logic clock, REF divided by 4
// ------------------------------------------------------------------------------------------------
`timescale 1fs/1fs

module todlc_refdiv4_model
  import todlc_model_pkg::*;
(
  input  logic ref_clk,
  output logic ckl
);

  // CKL lags REF by about two toggle stages and the driver, so that REF-domain and CKL-domain
  // flops of the logic never switch at the same instant.
  localparam real DELAY_S = 300e-12;

  logic half = 1'b0;
  logic quarter = 1'b0;

  always @(posedge ref_clk) begin
    half = ~half;
    if (!half) quarter = ~quarter;
    ckl <= #(units(DELAY_S)) quarter;
  end

endmodule
