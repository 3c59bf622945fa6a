// ------------------------------------------------------------------------------------------------
// todlc_delay.sv   Delta delay of the phase window
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module todlc_delay (
  input  logic in,
  output logic out
);

  // Delta is about 0.35 ns at tt, 0.23 ns at ff and 0.67 ns at ss (Liberty, rising edges). It must
  // clear the skew of the REF tree against DIV at ff, and stay under the 0.7 ns in which the chop
  // toggle still works at ss, since chopping starts once the error has held inside delta. A 400 ppm
  // slip (2.6 ps a reference cycle) then leaves the window within about 130 reference cycles.
`ifdef SYNTHESIS
  logic middle;

  // Keep both cells through synthesis and buffer removal
  (* keep, dont_touch = "true" *) sky130_fd_sc_hd__dlygate4sd1_1 first  (.A(in),     .X(middle));
  (* keep, dont_touch = "true" *) sky130_fd_sc_hd__dlygate4sd1_1 second (.A(middle), .X(out));
`else
  localparam real DELTA_NS = 0.35;

  // One delayed assignment per edge
  always @(posedge in) out <= #(DELTA_NS) 1'b1;
  always @(negedge in) out <= #(DELTA_NS) 1'b0;
`endif

endmodule
