// ------------------------------------------------------------------------------------------------
// todlc_ref_model.sv   Reference clock at target / ndiv
// ------------------------------------------------------------------------------------------------
`timescale 1fs/1fs

module todlc_ref_model
  import todlc_model_pkg::*;
(
  input  logic start,
  output logic ref_clk,
  output real  origin_s
);

  longint edges;

  initial begin
    ref_clk  = 1'b0;
    origin_s = 0.0;
  end

  // Each edge is placed from the origin, not from the previous edge, so that rounding to the time
  // precision does not accumulate.
  always begin
    wait (start);
    origin_s = now_s();
    edges    = 0;
    while (start) begin
      ref_clk = 1'b1;
      edges++;
      #(delay_to(origin_s + (edges - 0.5) * ref_period_s));
      ref_clk = 1'b0;
      #(delay_to(origin_s + edges * ref_period_s));
    end
  end

endmodule
