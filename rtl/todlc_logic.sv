// ------------------------------------------------------------------------------------------------
// todlc_logic.sv   Start-up, calibration and lock logic of todlc
// ------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module todlc_logic
  import todlc_logic_pkg::*;
(
  input  logic       ckl,
  input  logic       ref_clk,
  input  logic       div,
  input  logic       rst_n,

  input  logic [1:0] reg_addr,
  input  logic       reg_write,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  output logic       bias_en,
  output logic       preset,
  output logic [3:0] band,
  output logic [2:0] icp,
  output logic       cp_en,
  output logic       ch_en,
  output logic       half_rate,
  output logic       div_hold,

  output logic       locked,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       loss_of_lock
);

  // ----------------------------------------------------------------------------------------------
  // Resets, one per clock domain
  // ----------------------------------------------------------------------------------------------
  logic ckl_reset_n;
  logic ref_reset_n;
  logic div_reset_n;

  todlc_reset_sync ckl_reset (.clock(ckl),     .rst_n(rst_n), .reset_n(ckl_reset_n));
  todlc_reset_sync ref_reset (.clock(ref_clk), .rst_n(rst_n), .reset_n(ref_reset_n));
  todlc_reset_sync div_reset (.clock(div),     .rst_n(rst_n), .reset_n(div_reset_n));

  // ----------------------------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------------------------
  logic       enable;
  logic       chop_enable;
  logic       band_override;
  logic       auto_recal;
  logic [3:0] band_written;
  logic       lock_lost;
  state_t     state;

  todlc_registers registers (
    .ckl           (ckl),
    .ckl_reset_n   (ckl_reset_n),
    .reg_addr      (reg_addr),
    .reg_write     (reg_write),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .enable        (enable),
    .chop_enable   (chop_enable),
    .half_rate     (half_rate),
    .band_override (band_override),
    .auto_recal    (auto_recal),
    .band_written  (band_written),
    .icp           (icp),
    .band_in_use   (band),
    .state         (state),
    .locked        (locked),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail),
    .lock_lost     (lock_lost),
    .loss_of_lock  (loss_of_lock)
  );

  // ----------------------------------------------------------------------------------------------
  // DIV count
  // ----------------------------------------------------------------------------------------------
  logic [COUNT_WIDTH-1:0] div_count;

  todlc_div_counter div_counter (
    .div         (div),
    .div_reset_n (div_reset_n),
    .ckl         (ckl),
    .ckl_reset_n (ckl_reset_n),
    .count       (div_count)
  );

  // ----------------------------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------------------------
  logic search_run;
  logic search_done;
  logic search_fail;
  logic lock_run;
  logic phase_held;

  todlc_sequencer sequencer (
    .ckl           (ckl),
    .ckl_reset_n   (ckl_reset_n),
    .ref_clk       (ref_clk),
    .ref_reset_n   (ref_reset_n),
    .enable        (enable),
    .chop_enable   (chop_enable),
    .band_override (band_override),
    .auto_recal    (auto_recal),
    .div_count     (div_count),
    .search_run    (search_run),
    .search_done   (search_done),
    .search_fail   (search_fail),
    .lock_run      (lock_run),
    .phase_held    (phase_held),
    .locked        (locked),
    .lock_lost     (lock_lost),
    .state         (state),
    .bias_en       (bias_en),
    .preset        (preset),
    .cp_en         (cp_en),
    .ch_en         (ch_en),
    .div_hold      (div_hold),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail)
  );

  // ----------------------------------------------------------------------------------------------
  // Band search and band in use
  // ----------------------------------------------------------------------------------------------
  logic [3:0] band_searched;

  todlc_band_search band_search (
    .ckl         (ckl),
    .ckl_reset_n (ckl_reset_n),
    .clear       (!enable),
    .run         (search_run),
    .div_count   (div_count),
    .band        (band_searched),
    .done        (search_done),
    .fail        (search_fail)
  );

  // Back to the reset value in the same cycle as the sequencer's idle state
  always_ff @(posedge ckl or negedge ckl_reset_n) begin
    if (!ckl_reset_n)       band <= 4'd8;
    else if (!enable)       band <= 4'd8;
    else if (band_override) band <= band_written;
    else                    band <= band_searched;
  end

  // ----------------------------------------------------------------------------------------------
  // Phase window and lock detector
  // ----------------------------------------------------------------------------------------------
  logic clear_request;
  logic clear_acknowledge;
  logic early;
  logic late;

  todlc_phase_window phase_window (
    .rst_n             (rst_n),
    .ref_clk           (ref_clk),
    .ref_reset_n       (ref_reset_n),
    .div               (div),
    .ckl               (ckl),
    .ckl_reset_n       (ckl_reset_n),
    .clear_request     (clear_request),
    .clear_acknowledge (clear_acknowledge),
    .early             (early),
    .late              (late)
  );

  todlc_lock_detector lock_detector (
    .ckl               (ckl),
    .ckl_reset_n       (ckl_reset_n),
    .run               (lock_run),
    .div_count         (div_count),
    .early             (early),
    .late              (late),
    .clear_acknowledge (clear_acknowledge),
    .clear_request     (clear_request),
    .phase_held        (phase_held),
    .locked            (locked),
    .lock_lost         (lock_lost)
  );

endmodule
