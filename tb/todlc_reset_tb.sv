// ------------------------------------------------------------------------------------------------
// todlc_reset_tb.sv   Unknown outputs of todlc_logic after reset
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module todlc_reset_tb;

  localparam real REF_HALF_NS   = 3.2;
  localparam real DIV_OFFSET_NS = 0.05;
  localparam int  OUTPUT_BITS   = 25;
  localparam int  TIME_LIMIT_NS = 80000;

  // ----------------------------------------------------------------------------------------------
  // Design
  // ----------------------------------------------------------------------------------------------
  logic       ckl       = 1'b0;
  logic       ref_clk   = 1'b0;
  logic       div       = 1'b0;
  logic       rst_n     = 1'b1;
  logic [1:0] reg_addr  = 2'd0;
  logic       reg_write = 1'b0;
  logic [7:0] reg_wdata = 8'h00;

  wire  [7:0] reg_rdata;
  wire        bias_en;
  wire        preset;
  wire  [3:0] band;
  wire  [2:0] icp;
  wire        cp_en;
  wire        ch_en;
  wire        half_rate;
  wire        div_hold;
  wire        locked;
  wire        cal_done;
  wire        cal_fail;
  wire        loss_of_lock;

  todlc_logic dut (.*);

  // ----------------------------------------------------------------------------------------------
  // Clocks
  // ----------------------------------------------------------------------------------------------
  // CKL is REF divided by 4, and DIV follows REF closely unless the divider is held
  int unsigned ref_edges = 0;

  always #(REF_HALF_NS) ref_clk = ~ref_clk;

  always @(posedge ref_clk) begin
    ref_edges <= ref_edges + 1;
    if (ref_edges % 2 == 0) ckl <= ~ckl;
  end

  always @(posedge ref_clk) if (!div_hold) div <= #(DIV_OFFSET_NS) 1'b1;
  always @(negedge ref_clk) div <= #(DIV_OFFSET_NS) 1'b0;

  // ----------------------------------------------------------------------------------------------
  // Unknown output bits
  // ----------------------------------------------------------------------------------------------
  logic [OUTPUT_BITS-1:0] unknown = '0;
  string                  names [OUTPUT_BITS];

  initial begin
    for (int i = 0; i < 8; i++) names[i] = $sformatf("reg_rdata[%0d]", i);
    for (int i = 0; i < 4; i++) names[8 + i] = $sformatf("band[%0d]", i);
    for (int i = 0; i < 3; i++) names[12 + i] = $sformatf("icp[%0d]", i);
    names[15] = "bias_en";
    names[16] = "preset";
    names[17] = "cp_en";
    names[18] = "ch_en";
    names[19] = "half_rate";
    names[20] = "div_hold";
    names[21] = "locked";
    names[22] = "cal_done";
    names[23] = "cal_fail";
    names[24] = "loss_of_lock";
  end

  function automatic logic [OUTPUT_BITS-1:0] outputs();
    return {loss_of_lock, cal_fail, cal_done, locked, div_hold, half_rate, ch_en, cp_en, preset,
            bias_en, icp, band, reg_rdata};
  endfunction

  // Every register is read at each check
  task automatic check(input string label);
    logic [OUTPUT_BITS-1:0] sample;
    int                     found;

    found = 0;
    for (int address = 0; address < 4; address++) begin
      reg_addr = address[1:0];
      #1;
      sample = outputs();
      for (int i = 0; i < OUTPUT_BITS; i++) begin
        if (sample[i] === 1'bx || sample[i] === 1'bz) begin
          if (!unknown[i]) $display("unknown %s at %s (reg_addr %0d)", names[i], label, address);
          unknown[i] = 1'b1;
          found++;
        end
      end
    end
    reg_addr = 2'd0;
    $display("check %-24s %8.1f ns  unknown bits %0d", label, $realtime, found);
  endtask

  task automatic write(input logic [1:0] address, input logic [7:0] data);
    @(negedge ckl);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ckl);
    reg_write = 1'b0;
    reg_addr  = 2'd0;
  endtask

  // ----------------------------------------------------------------------------------------------
  // Outputs with enable cleared
  // ----------------------------------------------------------------------------------------------
  // CTRL.enable is cleared with the other CTRL bits kept. Every sequencer output must be back at
  // its reset value on the CKL edge that takes the state to idle, the first edge after the write,
  // and div_hold one CKL cycle later. icp, half_rate and loss_of_lock keep their values.
  int value_errors = 0;

  task automatic expect_bits(input string name, input logic [7:0] value, input logic [7:0] wanted,
                             input string label);
    if (value !== wanted) begin
      $display("wrong %s = %0h at %s, %0h expected", name, value, label, wanted);
      value_errors++;
    end
  endtask

  task automatic expect_disabled(input string label);
    logic [2:0] icp_before;
    logic       half_before;
    logic       loss_before;

    icp_before  = icp;
    half_before = half_rate;
    loss_before = loss_of_lock;
    write(2'd0, 8'h12);

    @(posedge ckl);
    #1;
    reg_addr = 2'd3;
    #1;
    expect_bits("state",        reg_rdata[7:4], 4'd0,        label);
    expect_bits("bias_en",      bias_en,        1'b0,        label);
    expect_bits("preset",       preset,         1'b0,        label);
    expect_bits("band",         band,           4'd8,        label);
    expect_bits("cp_en",        cp_en,          1'b0,        label);
    expect_bits("ch_en",        ch_en,          1'b0,        label);
    expect_bits("locked",       locked,         1'b0,        label);
    expect_bits("cal_done",     cal_done,       1'b0,        label);
    expect_bits("cal_fail",     cal_fail,       1'b0,        label);
    expect_bits("icp",          icp,            icp_before,  label);
    expect_bits("half_rate",    half_rate,      half_before, label);
    expect_bits("loss_of_lock", loss_of_lock,   loss_before, label);
    reg_addr = 2'd1;
    #1;
    expect_bits("BAND",         reg_rdata,      8'h08,       label);
    reg_addr = 2'd0;

    @(posedge ckl);
    #1;
    expect_bits("div_hold",     div_hold,       1'b0,        {label, " + 1 cycle"});
    check({label, " + 1 cycle"});
  endtask

  // ----------------------------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------------------------
  initial begin
    #(TIME_LIMIT_NS);
    $fatal(1, "reset test stopped at its time limit");
  end

  initial begin
    int count;

    // reset held with clocks running
    #20;
    rst_n = 1'b0;
    #100;
    check("reset held");
    #100;
    rst_n = 1'b1;

    // after release
    #50;
    check("release + 50 ns");
    #1000;
    check("release + 1 us");

    // start-up run through search and lock
    write(2'd0, 8'h13);
    #3000;
    check("enabled + 3 us");
    #10000;
    check("enabled + 13 us");
    #20000;
    check("enabled + 33 us");
    if (!cal_done || !locked) $fatal(1, "no lock with DIV at the target");
    $display("locked on band %0d", band);

    // enable cleared in lock
    expect_disabled("cleared in lock");

    // enable cleared again in the search
    write(2'd0, 8'h13);
    #1000;
    check("enabled again + 1 us");
    expect_bits("band", band, 4'd8, "enabled again + 1 us");
    #11000;
    check("enabled again + 12 us");
    reg_addr = 2'd3;
    #1;
    if (reg_rdata[7:4] !== 4'd4) $fatal(1, "the search is not running 12 us after enable");
    reg_addr = 2'd0;
    expect_disabled("cleared in the search");

    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) count += unknown[i];
    $display("unknown_outputs = %0d", count);
    $display("value_errors = %0d", value_errors);
    if (count != 0 || value_errors != 0) $fatal(1, "unknown or wrong outputs");
    $finish;
  end

endmodule
