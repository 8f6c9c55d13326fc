`timescale 1ns/1ps

module band_search #(
  parameter logic [5:0] SETTLE_BITS = 6'd32
) (
  input  logic        ck16,
  input  logic        rst_n,
  input  logic        start,
  input  logic        bit_valid,
  input  logic        bit_q,
  input  logic [15:0] target,
  input  logic        closed,
  input  logic        blocked,
  input  logic        applied,
  input  logic        held_low,
  input  logic        held_high,
  output logic [4:0]  band,
  output logic        change,
  output logic        done,
  output logic        saturated,
  output logic        jump,
  output logic        jump_up,
  output logic        band_end,
  output logic        stepped
);

  localparam logic [5:0]  COUNT_BITS  = 6'd32;
  localparam logic [16:0] MARGIN      = 17'd512;
  localparam logic [4:0]  HELD_LAST   = 5'd15;

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} state_t;

  state_t      state;
  logic [4:0]  result;
  logic [2:0]  step;
  logic [4:0]  weight;
  logic [5:0]  bits;
  logic [5:0]  ones;
  logic [5:0]  ones_next;
  logic [4:0]  tap;
  logic [8:0]  weighted;
  logic [8:0]  weighted_next;
  logic [16:0] target_margin;
  logic [20:0] threshold;
  logic        fast;
  logic        outside;
  logic [4:0]  held;
  logic        armed;
  logic        held_now;
  logic        at_end;

  assign weight    = 5'd1 << step;
  assign ones_next = ones + {5'd0, bit_q};

  // triangular taps 1 to 16 to 1 over the 32 counted bits, 272 in all
  assign tap           = bits[4] ? 5'd0 - bits[4:0] : bits[4:0] + 5'd1;
  assign weighted_next = weighted + (bit_q ? {4'd0, tap} : 9'd0);

  // fast when weighted / 272 > (target + 512) / 32768, that is 2048 weighted > 17 (target + 512).
  // the margin of half a count keeps the count's error from ending the search two bands slow.
  assign target_margin = {1'b0, target} + MARGIN;
  assign threshold     = {target_margin, 4'd0} + {4'd0, target_margin};
  assign fast          = {1'b0, weighted_next, 11'd0} > threshold;

  // only a saturated final count fails the search, as a healthy modulator never gives one there
  assign outside = ones_next == 6'd0 || ones_next == COUNT_BITS;

  // Band step in closed loop: held at a clamp for 16 updates arms it, and the band moves at the
  // next update whatever its count. A bitstream that sticks within an update reaches the
  // integrator before the run-length counter reaches 24, so the decision waits one update.
  assign held_now = jump_up ? held_high : held_low;
  assign at_end   = jump_up ? band == 5'd0 : band == 5'd31;
  assign jump     = armed && !at_end;
  assign band_end = armed && at_end;

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      result    <= '0;
      step      <= '0;
      bits      <= '0;
      ones      <= '0;
      weighted  <= '0;
      band      <= '0;
      change    <= 1'b0;
      done      <= 1'b0;
      saturated <= 1'b0;
      held      <= '0;
      armed     <= 1'b0;
      jump_up   <= 1'b0;
      stepped   <= 1'b0;
    end else begin
      change    <= 1'b0;
      done      <= 1'b0;
      saturated <= 1'b0;
      stepped   <= 1'b0;

      if (!closed || blocked) begin
        held  <= '0;
        armed <= 1'b0;
      end else if (applied) begin
        if (jump) begin
          band    <= jump_up ? band - 5'd1 : band + 5'd1;
          change  <= 1'b1;
          stepped <= 1'b1;
          held    <= '0;
          armed   <= 1'b0;
        end else if (!(held_low || held_high)) begin
          held  <= '0;
          armed <= 1'b0;
        end else if (!held_now || held == 5'd0) begin
          held    <= 5'd1;
          armed   <= 1'b0;
          jump_up <= held_high;
        end else if (held != 5'd16) begin
          held  <= held + 5'd1;
          armed <= held == HELD_LAST;
        end
      end

      if (start) begin
        state  <= SETTLE;
        result <= '0;
        step   <= 3'd4;
        bits   <= '0;
        band   <= 5'd16;
        change <= 1'b1;
      end else if (bit_valid) begin
        case (state)
          SETTLE: begin
            bits <= bits + 6'd1;
            if (bits == SETTLE_BITS - 6'd1) begin
              state    <= COUNT;
              bits     <= '0;
              ones     <= '0;
              weighted <= '0;
            end
          end

          COUNT: begin
            bits     <= bits + 6'd1;
            ones     <= ones_next;
            weighted <= weighted_next;
            if (bits == COUNT_BITS - 6'd1) begin
              // a fast ring keeps this band's bit, so the search moves to slower bands
              if (step == 3'd0) begin
                // a saturated final count puts the ring back in band 0 for the repeat
                state     <= IDLE;
                band      <= outside ? 5'd0 : fast ? band : result;
                change    <= 1'b1;
                done      <= 1'b1;
                saturated <= outside;
              end else begin
                state  <= SETTLE;
                result <= fast ? band : result;
                band   <= (fast ? band : result) | (weight >> 1);
                step   <= step - 3'd1;
                bits   <= '0;
                change <= 1'b1;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
