// ------------------------------------------------------------------------------------------------
// todlc_pfd_model.sv   Chopped phase-frequency detector
// ------------------------------------------------------------------------------------------------
`timescale 1fs/1fs

module todlc_pfd_model
  import todlc_model_pkg::*;
(
  input  logic power,
  input  logic ref_clk,
  input  logic div,
  input  logic chop_enable,
  output logic up,
  output logic dn,
  output logic ch
);

  // The toggle delay after the later rising input is the detector bench's figure at tt. A toggle
  // that would come less than the margin ahead of the earlier input's fall is skipped.
  localparam real TOGGLE_DELAY_S  = 1.7e-9;
  localparam real TOGGLE_MARGIN_S = 0.5e-9;

  real ref_rise_s;
  real div_rise_s;
  bit  resetting;
  int  ticket = 0;

  initial begin
    up        = 1'b0;
    dn        = 1'b0;
    ch        = 1'b0;
    resetting = 1'b0;
  end

  // ----------------------------------------------------------------------------------------------
  // Arming by input edges
  // ----------------------------------------------------------------------------------------------
  // Path A takes REF while CH is low and DIV while CH is high; path B takes the other input.
  always @(posedge ref_clk) begin
    ref_rise_s = now_s();
    if (power && !resetting) begin
      if (!ch) up = 1'b1;
      else     dn = 1'b1;
      overlap();
    end
  end

  always @(posedge div) begin
    div_rise_s = now_s();
    if (power && !resetting) begin
      if (!ch) dn = 1'b1;
      else     up = 1'b1;
      overlap();
    end
  end

  // ----------------------------------------------------------------------------------------------
  // Reset pulse and chop toggle
  // ----------------------------------------------------------------------------------------------
  task automatic overlap();
    real later;
    real earlier;
    if (!(up && dn)) return;
    resetting = 1'b1;
    later     = ref_rise_s > div_rise_s ? ref_rise_s : div_rise_s;
    earlier   = ref_rise_s > div_rise_s ? div_rise_s : ref_rise_s;
    clear(ticket);
    if (chop_enable && later + TOGGLE_DELAY_S < earlier + 0.5 * ref_period_s - TOGGLE_MARGIN_S)
      toggle(ticket);
  endtask

  task automatic clear(int own);
    fork
      begin
        #(units(reset_s));
        if (own == ticket) begin
          up        = 1'b0;
          dn        = 1'b0;
          resetting = 1'b0;
        end
      end
    join_none
  endtask

  task automatic toggle(int own);
    fork
      begin
        #(units(TOGGLE_DELAY_S));
        if (own == ticket && chop_enable) ch = ~ch;
      end
    join_none
  endtask

  always @(negedge chop_enable) ch = 1'b0;

  always @(negedge power) begin
    ticket++;
    up        = 1'b0;
    dn        = 1'b0;
    ch        = 1'b0;
    resetting = 1'b0;
  end

endmodule
