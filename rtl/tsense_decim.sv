`timescale 1ns/1ps

module tsense_decim (
  input  logic        ck16,
  input  logic        rst_n,
  input  logic        bit_valid,
  input  logic        bit_t,
  output logic [15:0] mu_t,
  output logic        mu_valid
);

  // modulo 2^24 holds the largest output, 2048^2
  logic [23:0] integ1, integ2;
  logic [23:0] sum1, sum2;
  logic [23:0] delay1, delay2;
  logic [23:0] comb1, comb2;
  logic [10:0] phase;
  logic        long_mode;
  logic        second;
  logic        dump;
  logic [15:0] reading;

  assign sum1  = integ1 + {23'd0, bit_t};
  assign sum2  = integ2 + sum1;
  assign comb1 = integ2 - delay1;
  assign comb2 = comb1 - delay2;
  assign dump  = long_mode ? (phase == 11'd2047) : (phase == 11'd511);

  // scale to 16 bits, full scale clipped to 0xffff
  always_comb begin
    if (long_mode)
      reading = comb2[22] ? 16'hffff : comb2[21:6];
    else
      reading = comb2[18] ? 16'hffff : comb2[17:2];
  end

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      integ1    <= '0;
      integ2    <= '0;
      delay1    <= '0;
      delay2    <= '0;
      phase     <= '0;
      long_mode <= 1'b0;
      second    <= 1'b0;
      mu_t      <= '0;
      mu_valid  <= 1'b0;
    end else begin
      if (bit_valid && dump) begin
        delay1 <= integ2;
        delay2 <= comb1;
        phase  <= '0;
        if (second) begin
          mu_t     <= reading;
          mu_valid <= 1'b1;
        end
        second <= 1'b1;

        // first reading by 512, then restart by 2048
        if (second && !long_mode) begin
          long_mode <= 1'b1;
          second    <= 1'b0;
          integ1    <= '0;
          integ2    <= '0;
          delay1    <= '0;
          delay2    <= '0;
        end else begin
          integ1 <= sum1;
          integ2 <= sum2;
        end
      end else if (bit_valid) begin
        integ1 <= sum1;
        integ2 <= sum2;
        phase  <= phase + 11'd1;
      end
    end
  end

endmodule
