`timescale 1ns/1ps

module reset_tb;

  localparam int CYCLES = 4000;

  logic        ck16 = 1'b0;
  logic        rst_n;
  logic        ref_clk, d32, bit_wb, bit_t;
  logic        bus_sel, bus_we;
  logic [3:0]  bus_addr;
  logic [15:0] bus_wdata;
  logic [15:0] bus_rdata;
  logic [4:0]  band;
  logic [9:0]  fine;
  logic        dither, int_rst;
  logic        demod_pre, cmp_ck, bias_en, out_en, div_rst_n;
  logic        locked, holdover, cal_fail;

  logic [41:0] outputs;
  logic [41:0] unknown = '0;
  int          divider;
  int          seed = 7;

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

  assign outputs = {band, fine, dither, demod_pre, cmp_ck, int_rst, bias_en, out_en, div_rst_n,
                    locked, holdover, cal_fail, bus_rdata};

  always #31.25 ck16 = ~ck16;

  task automatic sample;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
  endtask

  initial begin
    {rst_n, ref_clk, d32, bit_wb, bit_t, bus_sel, bus_we} = 'x;
    bus_addr  = 'x;
    bus_wdata = 'x;
    #100;

    // reset held with unknown inputs
    rst_n = 1'b0;
    #1;
    sample();
    repeat (8) begin
      @(negedge ck16);
      sample();
    end

    // release with random inputs, bus writes included
    divider = $urandom(seed) % 32;
    @(negedge ck16);
    rst_n = 1'b1;
    repeat (CYCLES) begin
      @(negedge ck16);
      divider   = (divider + 1) % 32;
      d32       = divider >= 16;
      bit_wb    = $urandom % 2;
      bit_t     = $urandom % 2;
      ref_clk   = $urandom % 2;
      bus_sel   = ($urandom % 8) == 0;
      bus_we    = $urandom % 2;
      bus_addr  = $urandom;
      bus_wdata = $urandom;
      sample();
    end

    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
