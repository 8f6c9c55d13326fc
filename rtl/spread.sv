`timescale 1ns/1ps

module spread (
  input  logic               ck16,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               clear,
  input  logic               bit_strobe,
  input  logic        [15:0] k_i,
  output logic signed [9:0]  spread,
  output logic signed [15:0] offset,
  output logic        [13:0] depth
);

  // The triangle steps once a bit and repeats every 16 bits, 31.25 kHz at 16 MHz. That is
  // the second notch of the sinc3/32 decimator, and a 32-bit window holds exactly two
  // triangles, so every count sees the profile's mean and the loop never sees the modulation.
  localparam int PERIOD_BITS = 16;
  localparam logic [3:0] PEAK = 4'd8;

  // k_i = 186414 / delta and 1% of frequency is 10485.76 / delta LSB, so the depth is
  // 0.05625 k_i LSB, here 3.6 k_i in 1/64 LSB, formed as k_i * 1843 / 512
  localparam logic [10:0] DEPTH_PER_KI = 11'd1843;
  localparam logic [13:0] DEPTH_MAX    = 14'(255 * 64);

  // serial steps after a bit strobe
  localparam logic [4:0] DEPTH_FIRST = 5'd17;
  localparam logic [4:0] DEPTH_LOAD  = 5'd6;
  localparam logic [4:0] SPREAD_LOAD = 5'd1;

  logic [3:0]  phase;
  logic [3:0]  level;

  // shift-and-add multiplier, one product bit a cycle
  logic [4:0]  step;
  logic [16:0] high;
  logic [1:0]  low;
  logic [3:0]  factor;
  logic        multiply_bit;
  logic [15:0] multiplicand;
  logic [16:0] sum;
  logic [17:0] depth_full;

  // level decimator, a twin of the bitstream's
  logic [17:0] level_count;
  logic [26:0] offset_product;
  logic        dump;

  assign level = phase > PEAK ? 4'(5'(PERIOD_BITS) - 5'(phase)) : phase;

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n)
      phase <= '0;
    else if (!enable)
      phase <= '0;
    else if (bit_strobe)
      phase <= phase + 4'd1;
  end

  // Each bit forms depth = min(k_i * 1843 / 512, 255 * 64) over eleven steps and then
  // (level * depth + 256) / 512 over four. The spread lands 17 cycles after the strobe,
  // before the comparator clock that takes the next bit.
  assign multiply_bit = step > DEPTH_LOAD ? DEPTH_PER_KI[4'(DEPTH_FIRST - step)] : factor[0];
  assign multiplicand = step > DEPTH_LOAD ? k_i : {2'd0, depth};
  assign sum          = high + (multiply_bit ? {1'b0, multiplicand} : 17'd0);
  assign depth_full   = {high[15:0], low};

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      step   <= '0;
      high   <= '0;
      low    <= '0;
      factor <= '0;
      depth  <= '0;
      spread <= '0;
    end else begin
      if (bit_strobe) begin
        step <= DEPTH_FIRST;
        high <= '0;
      end else if (step != 5'd0) begin
        step <= step - 5'd1;
        if (step == DEPTH_LOAD) begin
          depth  <= depth_full > 18'(DEPTH_MAX) ? DEPTH_MAX : depth_full[13:0];
          factor <= level;
          high   <= 17'd256;
        end else if (step != SPREAD_LOAD) begin
          high   <= {1'b0, sum[16:1]};
          low    <= {sum[0], low[1]};
          factor <= factor >> 1;
        end
      end

      if (!enable)
        spread <= '0;
      else if (step == SPREAD_LOAD)
        spread <= -10'(high[14:5]);
    end
  end

  // The offset follows the level through the same sinc3 and lands with the same count, so
  // switching the spread on or off never shows as a count error. tcomp adds it unregistered.
  // No two bits in a row take level 8, so the level's sinc3 stays below 2^18.
  sinc3 #(.WIDTH(18), .IN_WIDTH(4)) level_filter (
    .ck16   (ck16),
    .rst_n  (rst_n),
    .clear  (clear),
    .strobe (bit_strobe),
    .sample (level),
    .result (level_count),
    .dump   (dump)
  );

  // half the depth at Kmu = 1.7 in counts, 279, reached when the level's sinc3 holds
  // 4 * 32768. 279 = 256 + 32 - 8 - 1.
  assign offset_product = {1'b0, level_count, 8'd0} + {4'd0, level_count, 5'd0}
                        - {6'd0, level_count, 3'd0} - {9'd0, level_count};

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n)
      offset <= '0;
    else if (clear)
      offset <= '0;
    else if (dump)
      offset <= -16'(offset_product >> 17);
  end

endmodule
