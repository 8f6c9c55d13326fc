`timescale 1ns/1ps

module divider (
  input  logic        ck16,
  input  logic        rst_n,
  input  logic        start,
  input  logic [31:0] numerator,
  input  logic [15:0] denominator,
  output logic [31:0] quotient,
  output logic        done
);

  logic [16:0] remainder;
  logic [17:0] trial;
  logic [5:0]  steps;

  // restoring division, one quotient bit a cycle
  assign trial = {1'b0, remainder[15:0], quotient[31]} - {2'b00, denominator};

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      quotient  <= '0;
      steps     <= '0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        remainder <= '0;
        quotient  <= numerator;
        steps     <= 6'd32;
      end else if (steps != 6'd0) begin
        if (!trial[17]) begin
          remainder <= trial[16:0];
          quotient  <= {quotient[30:0], 1'b1};
        end else begin
          remainder <= {remainder[15:0], quotient[31]};
          quotient  <= {quotient[30:0], 1'b0};
        end
        steps <= steps - 6'd1;
        done  <= (steps == 6'd1);
      end
    end
  end

endmodule
