`timescale 1ns/1ps

module divider (
  input  logic        ck16,
  input  logic        rst_n,
  input  logic        start,
  input  logic [27:0] numerator,
  input  logic [15:0] denominator,
  output logic [27:0] quotient,
  output logic        done
);

  logic [15:0] divisor;
  logic [15:0] remainder;
  logic [16:0] trial;
  logic [4:0]  steps;

  // restoring division, one quotient bit a cycle
  assign trial = {remainder, quotient[27]} - {1'b0, divisor};

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      divisor   <= '0;
      remainder <= '0;
      quotient  <= '0;
      steps     <= '0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        divisor   <= denominator;
        remainder <= '0;
        quotient  <= numerator;
        steps     <= 5'd28;
      end else if (steps != 5'd0) begin
        if (!trial[16]) begin
          remainder <= trial[15:0];
          quotient  <= {quotient[26:0], 1'b1};
        end else begin
          remainder <= {remainder[14:0], quotient[27]};
          quotient  <= {quotient[26:0], 1'b0};
        end
        steps <= steps - 5'd1;
        done  <= (steps == 5'd1);
      end
    end
  end

endmodule
