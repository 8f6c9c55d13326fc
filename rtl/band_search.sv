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
  output logic [4:0]  band,
  output logic        change,
  output logic        done,
  output logic        saturated
);

  localparam logic [5:0]  COUNT_BITS = 6'd32;
  localparam logic [5:0]  COUNT_LOW  = 6'd2;
  localparam logic [5:0]  COUNT_HIGH = 6'd30;
  localparam logic [16:0] MARGIN     = 17'd512;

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

  assign outside = ones_next < COUNT_LOW || ones_next > COUNT_HIGH;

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
    end else begin
      change    <= 1'b0;
      done      <= 1'b0;
      saturated <= 1'b0;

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
                // a final count outside 2 to 30 puts the ring back in band 0 for the repeat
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
