`timescale 1ns/1ps

module spread (
  input  logic               ck16,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               clear,
  input  logic               bit_strobe,
  input  logic        [15:0] k_i,
  output logic signed [9:0]  spread,
  output logic signed [15:0] offset
);

  // The triangle steps once a bit and repeats every 16 bits, 31.25 kHz at 16 MHz. That is
  // the second notch of the sinc3/32 decimator, and a 32-bit window holds exactly two
  // triangles, so every count sees the profile's mean and the loop never sees the modulation.
  localparam int PERIOD_BITS = 16;
  localparam logic [3:0] PEAK = 4'd8;

  // k_i = 186414 / delta and 1% of frequency is 10485.76 / delta LSB, so the depth is
  // 0.05625 k_i LSB, here 3.6 k_i in 1/64 LSB
  localparam logic [12:0] DEPTH_PER_KI = 13'd3686;
  localparam logic [13:0] DEPTH_MAX    = 14'(255 * 64);

  // half the depth at Kmu = 1.7 in counts, reached when the level's sinc3 holds 4 * 32768
  localparam logic [8:0] MEAN_OFFSET = 9'd279;

  logic [3:0]  phase;
  logic [3:0]  level;
  logic [28:0] depth_product;
  logic [13:0] depth;
  logic [17:0] magnitude;

  // level decimator, a twin of the bitstream's
  logic [18:0] level_count;
  logic [27:0] offset_product;
  logic        dump;

  assign level = phase > PEAK ? 4'(5'(PERIOD_BITS) - 5'(phase)) : phase;
  assign depth_product = k_i * DEPTH_PER_KI;
  assign magnitude = (level * depth + 18'd256) >> 9;

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      phase  <= '0;
      depth  <= '0;
      spread <= '0;
    end else begin
      depth <= depth_product[28:10] > 19'(DEPTH_MAX) ? DEPTH_MAX : depth_product[23:10];

      // the phase restarts at the top of the triangle whenever the spread is off
      if (!enable)
        phase <= '0;
      else if (bit_strobe)
        phase <= phase + 4'd1;

      spread <= enable ? -10'(magnitude) : 10'sd0;
    end
  end

  // The offset follows the level through the same sinc3 and lands with the same count, so
  // switching the spread on or off never shows as a count error. tcomp adds it unregistered.
  sinc3 #(.WIDTH(19), .IN_WIDTH(4)) level_filter (
    .ck16   (ck16),
    .rst_n  (rst_n),
    .clear  (clear),
    .strobe (bit_strobe),
    .sample (level),
    .result (level_count),
    .dump   (dump)
  );

  assign offset_product = level_count * MEAN_OFFSET;

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n)
      offset <= '0;
    else if (clear)
      offset <= '0;
    else if (dump)
      offset <= -16'(offset_product >> 17);
  end

endmodule
