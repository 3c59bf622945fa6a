// ------------------------------------------------------------------------------------------------
// todlc_bias_model.sv   Bias start after EN
// ------------------------------------------------------------------------------------------------
`timescale 1fs/1fs

module todlc_bias_model
  import todlc_model_pkg::*;
(
  input  logic power,
  input  logic enable,
  output logic ready
);

  int ticket = 0;

  initial ready = 1'b0;

  task automatic settle(int own);
    fork
      begin
        #(units(bias_start_s));
        if (own == ticket) ready = 1'b1;
      end
    join_none
  endtask

  always @(power or enable) begin
    ticket++;
    ready = 1'b0;
    if (power && enable) settle(ticket);
  end

endmodule
