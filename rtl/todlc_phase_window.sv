// ------------------------------------------------------------------------------------------------
// todlc_phase_window.sv   DIV edge held within delta of REF
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module todlc_phase_window (
  input  logic rst_n,
  input  logic ref_clk,
  input  logic ref_reset_n,
  input  logic div,
  input  logic ckl,
  input  logic ckl_reset_n,
  input  logic clear_request,
  output logic clear_acknowledge,
  output logic early,
  output logic late
);

  // ----------------------------------------------------------------------------------------------
  // Delayed copies
  // ----------------------------------------------------------------------------------------------
  logic ref_delayed;
  logic div_delayed;
  logic delayed_reset_n;

  todlc_delay ref_delay (.in(ref_clk), .out(ref_delayed));
  todlc_delay div_delay (.in(div),     .out(div_delayed));

  todlc_reset_sync delayed_reset (.clock(ref_delayed), .rst_n(rst_n), .reset_n(delayed_reset_n));

  // ----------------------------------------------------------------------------------------------
  // Samples delta either side of the lock point
  // ----------------------------------------------------------------------------------------------
  // Both samples sit delta away from the REF edge, so that in lock neither flop decides inside its
  // aperture. Out of lock they may go metastable, and the sticky flags below give them a whole
  // reference period to resolve. DIV and its delayed copy reach these flops on false paths.
  logic div_at_delayed_ref;
  logic delayed_div_at_ref;

  always_ff @(posedge ref_delayed or negedge delayed_reset_n) begin
    if (!delayed_reset_n) div_at_delayed_ref <= 1'b1;
    else                  div_at_delayed_ref <= div;
  end

  always_ff @(posedge ref_clk or negedge ref_reset_n) begin
    if (!ref_reset_n) delayed_div_at_ref <= 1'b0;
    else              delayed_div_at_ref <= div_delayed;
  end

  // ----------------------------------------------------------------------------------------------
  // Sticky flags, REF domain
  // ----------------------------------------------------------------------------------------------
  logic clear_ref;
  logic cleared_ref;
  logic late_sticky;
  logic early_sticky;

  // Clear request from CKL, two flops
  todlc_sync clear_sync (.clock(ref_clk), .reset_n(ref_reset_n), .data(clear_request),
                         .synced(clear_ref));

  always_ff @(posedge ref_clk or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      late_sticky  <= 1'b0;
      early_sticky <= 1'b0;
      cleared_ref  <= 1'b0;
    end else begin
      cleared_ref <= clear_ref;
      if (clear_ref) begin
        late_sticky  <= 1'b0;
        early_sticky <= 1'b0;
      end else begin
        // late sample crosses from REF delayed, delta ahead
        late_sticky  <= late_sticky  | ~div_at_delayed_ref;
        early_sticky <= early_sticky |  delayed_div_at_ref;
      end
    end
  end

  // ----------------------------------------------------------------------------------------------
  // Flags and acknowledge into CKL
  // ----------------------------------------------------------------------------------------------
  todlc_sync acknowledge_sync (.clock(ckl), .reset_n(ckl_reset_n), .data(cleared_ref),
                               .synced(clear_acknowledge));
  todlc_sync late_sync        (.clock(ckl), .reset_n(ckl_reset_n), .data(late_sticky),
                               .synced(late));
  todlc_sync early_sync       (.clock(ckl), .reset_n(ckl_reset_n), .data(early_sticky),
                               .synced(early));

endmodule
