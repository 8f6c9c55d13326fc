`timescale 1ns/1ps

module loop_filter #(
  parameter logic [9:0] FINE_RESET = 10'd1023
) (
  input  logic               ck16,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               update,
  input  logic               full,
  input  logic               bit_strobe,
  input  logic               freeze,
  input  logic               restore,
  input  logic        [15:0] cnt,
  input  logic        [15:0] target,
  input  logic        [15:0] k_i,
  input  logic        [15:0] preset,
  input  logic signed [9:0]  spread,
  input  logic               spread_on,
  input  logic        [13:0] depth,
  input  logic        [7:0]  band_step,
  input  logic               jump,
  input  logic               jump_up,
  output logic               applied,
  output logic               held_low,
  output logic               held_high,
  output logic signed [16:0] error,
  output logic        [9:0]  fine,
  output logic               dither
);

  localparam logic [15:0] ACC_MAX = 16'(1023 * 64);

  logic        [15:0] acc;
  logic        [15:0] acc_next;
  logic        [15:0] acc_last;
  logic        [15:0] acc_before;
  logic signed [16:0] difference;
  logic signed [33:0] product;
  logic signed [17:0] partial;
  logic        [4:0]  steps;
  logic               apply;
  logic signed [24:0] sum;
  logic        [9:0]  floor;
  logic        [15:0] acc_min;
  logic        [15:0] jump_offset;
  logic        [15:0] jump_acc;
  logic signed [11:0] code;
  logic        [9:0]  code_clamped;
  logic        [6:0]  sigma;

  // a density above target means the ring is fast, so a positive count error lowers the code
  assign difference = $signed({1'b0, target}) - $signed({1'b0, cnt});

  // shift-and-add multiply, low half preloaded with k_i
  assign partial = product[33:16] + (product[0] ? 18'(error) : 18'sd0);

  // Integrator step and clamp. With the spread on, the floor lies one LSB above the spread's
  // depth, so the code stays at 0 or above at the triangle's deepest rounded step.
  assign sum     = $signed({9'd0, acc}) + 25'(product >>> 10);
  assign floor   = spread_on ? 10'(depth[13:6]) + 10'd1 : 10'd0;
  assign acc_min = {floor, 6'd0};

  assign held_low  = sum[24] || (sum[23:16] == '0 && sum[15:6] < floor);
  assign held_high = !sum[24] && sum[23:0] > 24'(ACC_MAX);
  assign applied   = apply && !freeze;

  always_comb begin
    if (held_low)
      acc_next = acc_min;
    else if (held_high)
      acc_next = ACC_MAX;
    else
      acc_next = sum[15:0];
  end

  // A band step moves the rail by the trim's band step. K_DCO is higher near code 0 and lower
  // near 1023 than at the code where the trim measured it, so the step is taken as 58/64 of
  // the trim's codes at the bottom and 80/64 at the top.
  assign jump_offset = jump_up ? {2'd0, band_step, 6'd0} + {4'd0, band_step, 4'd0}
                               : {2'd0, band_step, 6'd0} - {5'd0, band_step, 3'd0} + {7'd0, band_step, 1'd0};
  assign jump_acc    = (jump_up ? ACC_MAX : acc_min) + (jump_up ? ~jump_offset : jump_offset)
                     + {15'd0, jump_up};

  // truncated code plus spread
  assign code = $signed({2'd0, acc[15:6]}) + 12'(spread);

  always_comb begin
    if (code < 0)
      code_clamped = '0;
    else if (code > 12'sd1023)
      code_clamped = 10'd1023;
    else
      code_clamped = code[9:0];
  end

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      error      <= '0;
      product    <= '0;
      steps      <= '0;
      apply      <= 1'b0;
      acc        <= {FINE_RESET, 6'd0};
      acc_last   <= {FINE_RESET, 6'd0};
      acc_before <= {FINE_RESET, 6'd0};
      fine       <= FINE_RESET;
      sigma      <= '0;
      dither     <= 1'b0;
    end else begin
      apply <= 1'b0;

      if (update) begin
        error <= difference;
        if (enable && full) begin
          // The upper half starts at 512, which the 16 shifts bring down to half the
          // integrator's unit, so the step is rounded. A floored step would hold the loop
          // half a unit low on average (about -11 ppm).
          product <= {18'd512, k_i};
          steps   <= 5'd16;
        end
      end else if (steps != 5'd0) begin
        product <= {partial[17], partial, product[15:1]};
        steps   <= steps - 5'd1;
        apply   <= (steps == 5'd1);
      end

      // The two values before the last two steps are kept for holdover. A band step loads all
      // three, so a freeze right after it restores the new code and not the old band's rail.
      if (!enable) begin
        acc        <= preset;
        acc_last   <= preset;
        acc_before <= preset;
      end else if (applied && jump) begin
        acc        <= jump_acc;
        acc_last   <= jump_acc;
        acc_before <= jump_acc;
      end else if (restore) begin
        acc      <= acc_before;
        acc_last <= acc_before;
      end else if (applied) begin
        acc        <= acc_next;
        acc_last   <= acc;
        acc_before <= acc_last;
      end

      fine <= code_clamped;

      // first-order modulator on the fraction, one step a bit
      if (bit_strobe) begin
        sigma  <= {1'b0, sigma[5:0]} + {1'b0, acc[5:0]};
        dither <= sigma[6];
      end
    end
  end

endmodule
