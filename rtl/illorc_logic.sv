`timescale 1ns/1ps

module illorc_logic (
  input  logic        ck16,
  input  logic        rst_n,
  input  logic        ref_clk,
  input  logic        d32,
  input  logic        bit_wb,
  input  logic        bit_t,
  input  logic        bus_sel,
  input  logic        bus_we,
  input  logic [3:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [4:0]  band,
  output logic [9:0]  fine,
  output logic        demod_pre,
  output logic        cmp_ck,
  output logic        bias_en,
  output logic        out_en,
  output logic        div_rst_n,
  output logic        locked,
  output logic        holdover,
  output logic        cal_fail,
  output logic [15:0] bus_rdata
);

  // reset into band 0 at the top of the fine range, the fastest setting
  localparam logic [9:0] FINE_RESET = 10'd1023;

  logic               reset_n;
  logic [1:0]         reset_sync;
  logic [9:0]         fine_preset;
  logic [4:0]         phase_sel;
  logic [15:0]        target;
  logic [15:0]        k_i;
  logic               loop_en;
  logic               band_change;
  logic               bit_valid;
  logic               bit_q;
  logic [15:0]        cnt;
  logic               update;
  logic               full;
  logic signed [16:0] error;

  // reset synchroniser
  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  regs #(
    .FINE_RESET (FINE_RESET)
  ) regs_0 (
    .ck16        (ck16),
    .rst_n       (reset_n),
    .bus_sel     (bus_sel),
    .bus_we      (bus_we),
    .bus_addr    (bus_addr),
    .bus_wdata   (bus_wdata),
    .bus_rdata   (bus_rdata),
    .fine_live   (fine),
    .cnt_last    (cnt),
    .full        (full),
    .band        (band),
    .fine_preset (fine_preset),
    .phase_sel   (phase_sel),
    .target      (target),
    .k_i         (k_i),
    .loop_en     (loop_en),
    .bias_en     (bias_en),
    .out_en      (out_en),
    .div_rst_n   (div_rst_n),
    .band_change (band_change)
  );

  phase_select phase_select_0 (
    .ck16      (ck16),
    .rst_n     (reset_n),
    .d32       (d32),
    .bit_wb    (bit_wb),
    .phase_sel (phase_sel),
    .demod_pre (demod_pre),
    .cmp_ck    (cmp_ck),
    .bit_valid (bit_valid),
    .bit_q     (bit_q)
  );

  decimator decimator_0 (
    .ck16      (ck16),
    .rst_n     (reset_n),
    .clear     (band_change),
    .bit_valid (bit_valid),
    .bit_q     (bit_q),
    .cnt       (cnt),
    .update    (update),
    .full      (full)
  );

  loop_filter #(
    .FINE_RESET (FINE_RESET)
  ) loop_filter_0 (
    .ck16    (ck16),
    .rst_n   (reset_n),
    .enable  (loop_en),
    .update  (update),
    .full    (full),
    .cnt     (cnt),
    .target  (target),
    .k_i     (k_i),
    .preset  (fine_preset),
    .spread  (10'sd0),
    .error   (error),
    .fine    (fine)
  );

  // sequencer, lock detection, holdover and trim are not in this logic yet
  assign locked   = 1'b0;
  assign holdover = 1'b0;
  assign cal_fail = 1'b0;

endmodule
