`timescale 1ns/1ps

module sinc3 #(
  parameter int WIDTH    = 16,
  parameter int IN_WIDTH = 1
) (
  input  logic                ck16,
  input  logic                rst_n,
  input  logic                clear,
  input  logic                strobe,
  input  logic [IN_WIDTH-1:0] sample,
  output logic [WIDTH-1:0]    result,
  output logic                dump
);

  // the sum wraps modulo 2^WIDTH, which is enough while the result fits in WIDTH bits
  logic [WIDTH-1:0] integ1, integ2, integ3;
  logic [WIDTH-1:0] sum1, sum2, sum3;
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [WIDTH-1:0] comb1, comb2;
  logic [4:0]       phase;

  // integrators
  assign sum1 = integ1 + WIDTH'(sample);
  assign sum2 = integ2 + sum1;
  assign sum3 = integ3 + sum2;

  // combs, read in the dump cycle
  assign comb1  = integ3 - delay1;
  assign comb2  = comb1 - delay2;
  assign result = comb2 - delay3;

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      phase  <= '0;
      dump   <= 1'b0;
    end else if (clear) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      phase  <= '0;
      dump   <= 1'b0;
    end else begin
      dump <= 1'b0;

      if (strobe) begin
        integ1 <= sum1;
        integ2 <= sum2;
        integ3 <= sum3;
        phase  <= phase + 5'd1;
        dump   <= (phase == 5'd31);
      end

      // the next sample is 32 cycles away, so the combs settle from integ3 in one cycle
      if (dump) begin
        delay1 <= integ3;
        delay2 <= comb1;
        delay3 <= comb2;
      end
    end
  end

endmodule
