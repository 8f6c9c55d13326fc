`timescale 1ns/1ps

module tcomp (
  input  logic               ck16,
  input  logic               rst_n,
  input  logic        [15:0] a0,
  input  logic signed [15:0] a1,
  input  logic        [15:0] mu_t0,
  input  logic        [15:0] mu_t,
  input  logic signed [15:0] offset,
  output logic        [15:0] target
);

  localparam int FULL_SCALE = 32768;

  logic signed [16:0] delta;
  logic        [15:0] shaped;
  logic               shaped_negative;
  logic               shaped_done;
  logic               running;
  logic        [15:0] a1_abs;
  logic               negative;
  logic        [31:0] product;
  logic        [16:0] partial;
  logic        [4:0]  steps;
  logic signed [21:0] slope_term;
  logic signed [23:0] base;
  logic signed [23:0] sum;

  assign delta  = $signed({1'b0, mu_t}) - $signed({1'b0, mu_t0});
  assign a1_abs = a1[15] ? 16'(-a1) : 16'(a1);

  // the shaped reading is held through the multiply, and the next is taken as the base is written
  shape shape_0 (
    .ck16     (ck16),
    .rst_n    (rst_n),
    .start    (steps == 5'd1 || !running),
    .delta    (delta),
    .shaped   (shaped),
    .negative (shaped_negative),
    .done     (shaped_done)
  );

  // shift-and-add multiply, low half preloaded with |a1|
  assign partial = {1'b0, product[31:16]} + (product[0] ? {1'b0, shaped} : 17'd0);

  // a1 carries 12 fractional bits, and the product is below 2^32
  assign slope_term = negative ? -$signed({1'b0, product[31:12]}) : $signed({1'b0, product[31:12]});

  // the spread's offset is added after the register, so it acts in the cycle it changes
  assign sum = base + offset;

  always_comb begin
    if (sum < 0)
      target = '0;
    else if (sum > FULL_SCALE)
      target = 16'(FULL_SCALE);
    else
      target = sum[15:0];
  end

  // repeated without end, one result every 114 cycles from the reading taken at the one before
  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      running  <= 1'b0;
      negative <= 1'b0;
      product  <= '0;
      steps    <= '0;
      base     <= 24'(FULL_SCALE / 2);
    end else begin
      running <= 1'b1;
      if (shaped_done) begin
        negative <= shaped_negative ^ a1[15];
        product  <= {16'd0, a1_abs};
        steps    <= 5'd17;
      end else if (steps != 5'd0) begin
        steps <= steps - 5'd1;
        if (steps != 5'd1)
          product <= {partial, product[15:1]};
        else
          base <= $signed({8'd0, a0}) + slope_term;
      end
    end
  end

endmodule
