`timescale 1ns/1ps

module loop_logic (
  input  logic [4:0]  in_vec,
  output logic [23:0] out_vec
);

  logic        ck16, d32, bit_wb, bit_t, rst_n;
  logic        bus_sel, bus_we;
  logic [3:0]  bus_addr;
  logic [15:0] bus_wdata;
  logic [15:0] bus_rdata;
  logic [4:0]  band;
  logic [9:0]  fine;
  logic        dither, demod_pre, cmp_ck, int_rst, bias_en, out_en, div_rst_n;
  logic        locked, holdover, cal_fail;

  assign {ck16, d32, bit_wb, bit_t, rst_n} = in_vec;

  // The preset band and code stand in for the logic's reset values until the presets are
  // written, so the analog blocks keep the operating point that they start from.
  logic        loaded;
  logic [4:0]  band_preset;
  logic [9:0]  fine_preset;

  assign out_vec = {loaded ? band : band_preset, loaded ? fine : fine_preset, dither, demod_pre,
                    cmp_ck, int_rst, bias_en, out_en, div_rst_n, dut.full, dut.update};

  // A twin deck takes its decisions from the record of the run that it is compared with
  // (replay.txt), so that both integrate the same windows. Past the record's end, and in a
  // deck without one, the comparator's own bit is used.
  logic        replay_bits [0:1023];
  integer      replay_count = 0;
  integer      decisions = 0;
  logic        bit_in;

  assign bit_in = decisions < replay_count ? replay_bits[decisions] : bit_wb;

  illorc_logic dut (
    .ck16      (ck16),
    .rst_n     (rst_n),
    .ref_clk   (1'b0),
    .d32       (d32),
    .bit_wb    (bit_in),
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

  task automatic bus_write(input logic [3:0] addr, input logic [15:0] data);
    @(posedge ck16);
    bus_sel   <= 1'b1;
    bus_we    <= 1'b1;
    bus_addr  <= addr;
    bus_wdata <= data;
    @(posedge ck16);
    bus_sel   <= 1'b0;
    bus_we    <= 1'b0;
  endtask

  // preset writes, then an optional step of one register after a count of drive periods
  initial begin : preset
    integer file, events, count, value, fraction;
    integer presets [0:8];

    bus_sel   = 1'b0;
    bus_we    = 1'b0;
    bus_addr  = 4'h0;
    bus_wdata = 16'h0000;
    loaded    = 1'b0;

    file = $fopen("preset.txt", "r");
    if (file == 0)
      $fatal(1, "loop_logic: preset.txt not found");
    for (int i = 0; i < 9; i++) begin
      count = $fscanf(file, "%d", value);
      if (count != 1)
        $fatal(1, "loop_logic: preset.txt holds fewer than nine values");
      presets[i] = value;
    end

    // an optional tenth value is the integrator's fraction in 64ths of an LSB
    fraction = -1;
    if ($fscanf(file, "%d", value) == 1)
      fraction = value;
    $fclose(file);
    band_preset = 5'(presets[0]);
    fine_preset = 10'(presets[1]);

    // a bench that never pulls rst_n low leaves every flop unknown
    @(posedge rst_n);
    repeat (4) @(posedge ck16);

    events = $fopen("logic_events.txt", "w");

    // the code goes first, so that manual mode starts at the preset code
    bus_write(4'h2, 16'(presets[1]));
    bus_write(4'h3, 16'(presets[2]));
    bus_write(4'h4, 16'(presets[3]));
    bus_write(4'h5, 16'(presets[4]));
    bus_write(4'h0, 16'(presets[5]));

    // the band write resets the modulator, always at the same point of the drive period
    @(posedge d32);
    bus_write(4'h1, 16'(presets[0]));
    bus_write(4'h0, 16'(presets[5]) | 16'h0001);
    loaded = 1'b1;
    $fdisplay(events, "enable %0.3f", $realtime);
    $fflush(events);

    // held until the enable has passed the registers, because a disabled loop reloads its preset
    if (fraction >= 0) begin
      force dut.loop_filter_0.acc = {fine_preset, 6'(fraction)};
      repeat (4) @(posedge ck16);
      release dut.loop_filter_0.acc;
    end

    // the loop is disabled with the step, so a code step holds at its new preset
    if (presets[6] > 0) begin
      repeat (presets[6]) @(posedge d32);
      bus_write(4'(presets[8]), 16'(presets[7]));
      bus_write(4'h0, 16'(presets[5]));
      $fdisplay(events, "step %0.3f", $realtime);
      $fflush(events);
    end
  end

  initial begin : replay
    integer file, value;

    file = $fopen("replay.txt", "r");
    if (file != 0) begin
      while (replay_count < 1024 && $fscanf(file, "%d", value) == 1) begin
        if (value != 0 && value != 1)
          $fatal(1, "loop_logic: replay.txt holds %0d, not a bit", value);
        replay_bits[replay_count] = value[0];
        replay_count = replay_count + 1;
      end
      $fclose(file);
    end
  end

  // decision trace, stamped with the edge that registered the bit
  initial begin : decision_trace
    integer file;
    real    last_edge;

    file = $fopen("logic_bits.txt", "w");
    last_edge = 0.0;
    forever begin
      @(posedge ck16);
      if (dut.bit_valid === 1'b1) begin
        decisions <= decisions + 1;
        $fdisplay(file, "%0.3f %0d", last_edge, dut.bit_q);
        $fflush(file);
      end
      last_edge = $realtime;
    end
  end

  // update trace
  initial begin : trace
    integer file;
    real    stamp;

    file = $fopen("logic_trace.txt", "w");
    forever begin
      @(posedge ck16);
      if (dut.update === 1'b1) begin
        stamp = $realtime;

        // the serial multiply puts the new fine code 19 edges after the strobe
        repeat (20) @(posedge ck16);
        $fdisplay(file, "%0.3f %0d %0d %0d", stamp, dut.cnt, dut.error, fine);
        $fflush(file);
      end
    end
  end

endmodule
