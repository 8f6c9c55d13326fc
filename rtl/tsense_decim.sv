`timescale 1ns/1ps

module tsense_decim (
  input  logic        ck16,
  input  logic        rst_n,
  input  logic        bit_valid,
  input  logic        bit_t,
  output logic [15:0] mu_t,
  output logic        mu_valid
);

  // A sinc2 window weights the bits of the last period N - 1 - p and those of the period
  // before it p + 1, at phase p, so the bit at a dump weighs N in the next window. Two sums
  // carry the two weights, and the reading needs no combs. 2048^2 fits in 23 bits.
  logic [22:0] current;
  logic [22:0] following;
  logic [22:0] current_sum;
  logic [22:0] following_sum;
  logic [10:0] phase;
  logic [11:0] rising;
  logic [10:0] falling;
  logic        long_mode;
  logic        second;
  logic        dump;
  logic [15:0] reading;

  assign rising        = {1'b0, phase} + 12'd1;
  assign falling       = long_mode ? ~phase : {2'd0, ~phase[8:0]};
  assign current_sum   = current + (bit_t ? {12'd0, falling} : 23'd0);
  assign following_sum = following + (bit_t ? {11'd0, rising} : 23'd0);
  assign dump          = long_mode ? (phase == 11'd2047) : (phase == 11'd511);

  // scale to 16 bits, full scale clipped to 0xffff
  always_comb begin
    if (long_mode)
      reading = current[22] ? 16'hffff : current[21:6];
    else
      reading = current[18] ? 16'hffff : current[17:2];
  end

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      current   <= '0;
      following <= '0;
      phase     <= '0;
      long_mode <= 1'b0;
      second    <= 1'b0;
      mu_t      <= '0;
      mu_valid  <= 1'b0;
    end else if (bit_valid) begin
      if (dump) begin
        phase <= '0;
        if (second) begin
          mu_t     <= reading;
          mu_valid <= 1'b1;
        end
        second <= 1'b1;

        // first reading by 512, then restart by 2048, the bit at the restart left out
        if (second && !long_mode) begin
          long_mode <= 1'b1;
          second    <= 1'b0;
          current   <= '0;
          following <= '0;
        end else begin
          current   <= following_sum;
          following <= '0;
        end
      end else begin
        current   <= current_sum;
        following <= following_sum;
        phase     <= rising[10:0];
      end
    end
  end

endmodule
