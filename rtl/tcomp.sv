`timescale 1ns/1ps

module tcomp (
  input  logic               ck16,
  input  logic               rst_n,
  input  logic        [15:0] a0,
  input  logic signed [15:0] a1,
  input  logic        [15:0] mu_t0,
  input  logic        [15:0] mu_t,
  input  logic signed [15:0] offset,
  input  logic               borrow,
  input  logic        [15:0] mu_borrow,
  output logic        [15:0] target,
  output logic signed [16:0] delta,
  output logic               borrow_start,
  output logic        [15:0] shaped,
  output logic               borrow_done
);

  localparam int FULL_SCALE = 32768;

  logic               shape_start;
  logic               borrowed;
  logic               negative;
  logic               shaped_done;
  logic               running;
  logic               apply;
  logic        [19:0] scaled;
  logic signed [21:0] base;
  logic signed [21:0] sum;

  // The trim borrows the shape unit for one round with its own first reading. That round
  // leaves the target alone, and the next round starts at once.
  assign delta        = $signed({1'b0, mu_t}) - $signed({1'b0, borrow ? mu_borrow : mu_t0});
  assign shape_start  = apply || !running || borrow_done;
  assign borrow_start = shape_start && borrow;
  assign borrow_done  = shaped_done && borrowed;

  // the shape unit multiplies its own result by a1 in a seventh product
  shape shape_0 (
    .ck16      (ck16),
    .rst_n     (rst_n),
    .start     (shape_start),
    .delta     (delta),
    .scale     (a1),
    .use_scale (!borrow),
    .shaped    (shaped),
    .scaled    (scaled),
    .negative  (negative),
    .done      (shaped_done)
  );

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
      borrowed <= 1'b0;
      apply    <= 1'b0;
      base     <= 22'(FULL_SCALE / 2);
    end else begin
      running <= 1'b1;
      apply   <= shaped_done && !borrowed;
      if (shape_start)
        borrowed <= borrow;
      // a1 carries 12 fractional bits, and the slope term stays within 2^20 either way
      if (apply)
        base <= $signed({6'd0, a0}) + $signed({2'd0, scaled} ^ {22{negative}}) + 22'(negative);
    end
  end

endmodule
