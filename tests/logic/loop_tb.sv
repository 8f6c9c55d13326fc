`timescale 1ns/1ps

module loop_tb;

  localparam int FULL_SCALE = 32768;
  localparam int ACC_MAX    = 1023 * 64;

  // a first-order modulator's sinc3 count differs from the density by at most
  // the peak filter weight (768), so one count unit (1024) holds with margin
  localparam int CNT_TOLERANCE = 1024;

  logic        ck16 = 1'b0;
  logic        rst_n;
  logic        d32 = 1'b0;
  logic        bit_wb = 1'b0;
  logic        bus_sel, bus_we;
  logic [3:0]  bus_addr;
  logic [15:0] bus_wdata;
  logic [15:0] bus_rdata;
  logic [4:0]  band;
  logic [9:0]  fine;
  logic        demod_pre, cmp_ck, bias_en, out_en, div_rst_n;
  logic        locked, holdover, cal_fail;

  int failures = 0;
  int density  = FULL_SCALE / 2;
  int modulator;
  int divider  = 0;

  illorc_logic dut (
    .ck16      (ck16),
    .rst_n     (rst_n),
    .ref_clk   (1'b0),
    .d32       (d32),
    .bit_wb    (bit_wb),
    .bit_t     (1'b0),
    .bus_sel   (bus_sel),
    .bus_we    (bus_we),
    .bus_addr  (bus_addr),
    .bus_wdata (bus_wdata),
    .band      (band),
    .fine      (fine),
    .demod_pre (demod_pre),
    .cmp_ck    (cmp_ck),
    .bias_en   (bias_en),
    .out_en    (out_en),
    .div_rst_n (div_rst_n),
    .locked    (locked),
    .holdover  (holdover),
    .cal_fail  (cal_fail),
    .bus_rdata (bus_rdata)
  );

  always #31.25 ck16 = ~ck16;

  // divide by 32 and one new modulator bit each drive period
  always @(posedge ck16) begin
    divider <= (divider + 1) % 32;
    d32     <= #5 (divider >= 15 && divider < 31);
    if (divider == 15) begin
      modulator = modulator + density;
      if (modulator >= FULL_SCALE) begin
        modulator = modulator - FULL_SCALE;
        bit_wb <= #5 1'b1;
      end else begin
        bit_wb <= #5 1'b0;
      end
    end
  end

  task automatic bus_write(input logic [3:0] addr, input int data);
    @(posedge ck16);
    bus_sel   <= 1'b1;
    bus_we    <= 1'b1;
    bus_addr  <= addr;
    bus_wdata <= 16'(data);
    @(posedge ck16);
    bus_sel   <= 1'b0;
    bus_we    <= 1'b0;
  endtask

  task automatic bus_read(input logic [3:0] addr, output int data);
    @(posedge ck16);
    bus_sel  <= 1'b1;
    bus_we   <= 1'b0;
    bus_addr <= addr;
    @(posedge ck16);
    bus_sel  <= 1'b0;
    @(posedge ck16);
    data = bus_rdata;
  endtask

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("fail at %0t ns: %s", $time, message);
    end
  endtask

  // fine follows the strobe by 19 edges because of the serial multiply
  task automatic next_update(output int cnt, output bit full, output int fine_after);
    do @(posedge ck16); while (dut.update !== 1'b1);
    cnt  = dut.cnt;
    full = dut.full;
    repeat (20) @(posedge ck16);
    fine_after = fine;
  endtask

  // reference integrator
  function automatic int integrate(input int acc, input int k_i, input int target, input int cnt);
    longint step;
    step = (longint'(k_i) * longint'(target - cnt) + 512) >>> 10;
    acc  = acc + int'(step);
    if (acc < 0)
      acc = 0;
    if (acc > ACC_MAX)
      acc = ACC_MAX;
    return acc;
  endfunction

  // one case from preset to last update
  task automatic run_case(input string name, input int case_density, input int target,
                          input int k_i, input int preset, input int updates,
                          output int first_fine, output int last_fine);
    int  acc, cnt, fine_after, readback;
    bit  full;

    bus_write(4'h0, 4'b1110);
    bus_write(4'h2, preset);
    bus_write(4'h4, target);
    bus_write(4'h5, k_i);
    density = case_density;
    bus_write(4'h0, 4'b1111);
    repeat (4) @(posedge ck16);
    check(fine == preset, {name, ": enabling moved the code"});

    bus_write(4'h1, 5'd7);
    acc = preset * 64;
    first_fine = -1;

    for (int update = 1; update <= updates; update++) begin
      next_update(cnt, full, fine_after);

      if (update < 3) begin
        check(!full, {name, ": full before the third update"});
        check(fine_after == acc / 64, {name, ": integrator moved before full"});
        continue;
      end

      check(full, {name, ": not full from the third update"});
      check(cnt - case_density <= CNT_TOLERANCE && case_density - cnt <= CNT_TOLERANCE,
            $sformatf("%s: cnt %0d for density %0d", name, cnt, case_density));

      acc = integrate(acc, k_i, target, cnt);
      check(fine_after == acc / 64,
            $sformatf("%s: fine %0d, expected %0d", name, fine_after, acc / 64));
      if (first_fine < 0)
        first_fine = fine_after;
      last_fine = fine_after;
    end

    bus_read(4'hc, readback);
    check(readback == fine, {name, ": live fine read-back"});
    bus_read(4'hd, readback);
    check(readback == dut.cnt, {name, ": cnt read-back"});
  endtask

  initial begin : main
    int first_fine, last_fine, value;

    bus_sel   = 1'b0;
    bus_we    = 1'b0;
    bus_addr  = 4'h0;
    bus_wdata = 16'h0000;
    modulator = 12345;
    rst_n     = 1'b0;
    repeat (5) @(posedge ck16);
    rst_n <= 1'b1;
    repeat (5) @(posedge ck16);

    // reset values
    check(band == 5'd0 && fine == 10'd1023, "reset band and code");
    check(bias_en && out_en && div_rst_n, "reset enables");
    bus_read(4'h5, value);
    check(value == 768, "reset k_i");
    bus_read(4'h4, value);
    check(value == 16384, "reset target");

    // preset tracking with the loop off, sequencer stopped
    bus_write(4'h0, 4'b1110);
    bus_write(4'h2, 300);
    repeat (3) @(posedge ck16);
    check(fine == 10'd300, "code does not follow the preset");

    // density above target lowers the code
    run_case("fast", 18022, 16384, 768, 512, 7, first_fine, last_fine);
    check(first_fine < 512 && last_fine < first_fine, "fast ring did not lower the code");

    // density below target raises the code
    run_case("slow", 14746, 16384, 768, 512, 7, first_fine, last_fine);
    check(first_fine > 512 && last_fine > first_fine, "slow ring did not raise the code");

    // clamps at both ends with a large gain
    run_case("low clamp", 24576, 16384, 65535, 100, 7, first_fine, last_fine);
    check(first_fine == 0 && last_fine == 0, "code left the low clamp");
    run_case("high clamp", 8192, 16384, 65535, 900, 7, first_fine, last_fine);
    check(first_fine == 1023 && last_fine == 1023, "code left the high clamp");

    // densities near the ends of the range
    run_case("sparse", 3277, 3277, 768, 512, 5, first_fine, last_fine);
    run_case("dense", 29491, 29491, 768, 512, 5, first_fine, last_fine);

    $display("loop_check_failures = %0d", failures);
    $finish;
  end

endmodule
