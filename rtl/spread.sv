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

  // k_i = 139810 / delta and 1% of frequency is 10485.76 / delta LSB, so the depth is
  // 0.075 k_i LSB, here 4.8 k_i in 1/64 LSB
  localparam logic [12:0] DEPTH_PER_KI = 13'd4915;
  localparam logic [13:0] DEPTH_MAX    = 14'(255 * 64);

  // half the depth at Kmu = 1.7 in counts, reached when the level's sinc3 holds 4 * 32768
  localparam logic [8:0] MEAN_OFFSET = 9'd279;

  logic [3:0]  phase;
  logic [3:0]  level;
  logic [28:0] depth_product;
  logic [13:0] depth;
  logic [17:0] magnitude;

  // level decimator, a twin of the bitstream's
  logic [18:0] integ1, integ2, integ3;
  logic [18:0] sum1, sum2, sum3;
  logic [18:0] delay1, delay2, delay3;
  logic [18:0] comb1, comb2, comb3;
  logic [27:0] offset_product;
  logic [4:0]  count;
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
  assign sum1 = integ1 + 19'(level);
  assign sum2 = integ2 + sum1;
  assign sum3 = integ3 + sum2;

  assign comb1 = integ3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  assign offset_product = comb3 * MEAN_OFFSET;

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      count  <= '0;
      dump   <= 1'b0;
      offset <= '0;
    end else if (clear) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      count  <= '0;
      dump   <= 1'b0;
      offset <= '0;
    end else begin
      dump <= 1'b0;

      if (bit_strobe) begin
        integ1 <= sum1;
        integ2 <= sum2;
        integ3 <= sum3;
        count  <= count + 5'd1;
        dump   <= (count == 5'd31);
      end

      if (dump) begin
        delay1 <= integ3;
        delay2 <= comb1;
        delay3 <= comb2;
        offset <= -16'(offset_product >> 17);
      end
    end
  end

endmodule
