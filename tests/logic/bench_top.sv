`timescale 1ns/1fs

module bench_top;

  // set by the plant at every bit
  longint unsigned half_period_fs = 31250000;
  logic            bit_wb = 1'b0;
  logic            bit_t  = 1'b0;
  logic            rst_n  = 1'b0;
  logic            ref_run = 1'b0;
  logic            expect_output = 1'b0;

  logic        ck16 = 1'b0;
  logic        ref_clk = 1'b0;
  logic        d32 = 1'b0;
  logic        bus_sel = 1'b0;
  logic        bus_we = 1'b0;
  logic [3:0]  bus_addr = 4'h0;
  logic [15:0] bus_wdata = 16'h0000;
  logic [15:0] bus_rdata;
  logic [4:0]  band;
  logic [9:0]  fine;
  logic        dither, demod_pre, cmp_ck, int_rst, bias_en, out_en, div_rst_n;
  logic        locked, holdover, cal_fail;
  logic        clk_out;
  logic [3:0]  int_rst_count = 4'd0;
  int          divider = 0;

  // gated output and its pulse check
  realtime     rise_time = 0.0;
  realtime     fall_time = 0.0;
  realtime     phase_half = 31.25;
  int          runt_pulses = 0;
  int          missing_edges = 0;

  logic [31:0] monitor;
  logic [9:0]  spread_code;

  illorc_logic dut (
    .ck16      (ck16),
    .rst_n     (rst_n),
    .ref_clk   (ref_clk),
    .d32       (d32),
    .bit_wb    (bit_wb),
    .bit_t     (bit_t),
    .bus_sel   (bus_sel),
    .bus_we    (bus_we),
    .bus_addr  (bus_addr),
    .bus_wdata (bus_wdata),
    .band      (band),
    .fine      (fine),
    .dither    (dither),
    .demod_pre (demod_pre),
    .cmp_ck    (cmp_ck),
    .int_rst   (int_rst),
    .bias_en   (bias_en),
    .out_en    (out_en),
    .div_rst_n (div_rst_n),
    .locked    (locked),
    .holdover  (holdover),
    .cal_fail  (cal_fail),
    .bus_rdata (bus_rdata)
  );

  // ring with the period the plant sets
  always #(half_period_fs * 1.0e-6) ck16 = ~ck16;

  always #500 if (ref_run) ref_clk = ~ref_clk;

  // divider as in div32
  always @(posedge ck16) begin
    divider <= (divider + 1) % 32;
    d32     <= #0.2 (divider >= 15 && divider < 31);
  end

  // outbuf's gate
  assign clk_out = ck16 & out_en;

  // each phase is held against the half period in force when it began
  always @(posedge clk_out) begin
    if (fall_time > 0.0 && $realtime - fall_time < 0.8 * phase_half) begin
      runt_pulses++;
      $display("runt low phase at %0t", $realtime);
    end
    rise_time  = $realtime;
    phase_half = half_period_fs * 1.0e-6;
  end

  always @(negedge clk_out) begin
    if ($realtime - rise_time < 0.8 * phase_half) begin
      runt_pulses++;
      $display("runt high phase at %0t", $realtime);
    end
    fall_time  = $realtime;
    phase_half = half_period_fs * 1.0e-6;
  end

  always @(posedge ck16)
    if (expect_output && !out_en) begin
      missing_edges++;
      $display("missing edge at %0t", $realtime);
    end

  always @(posedge int_rst)
    int_rst_count <= int_rst_count + 4'd1;

  assign spread_code = dut.spread_code;

  assign monitor = {dut.phase_sel, band, fine, dither, locked, holdover, cal_fail,
                    dut.freeze, dut.loop_en, dut.trim_busy, 1'b0, int_rst_count};

endmodule
