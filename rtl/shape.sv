`timescale 1ns/1ps

module shape (
  input  logic               ck16,
  input  logic               rst_n,
  input  logic               start,
  input  logic signed [16:0] delta,
  output logic        [15:0] shaped,
  output logic               negative,
  output logic               done
);

  // series terms b^(k-1)/k! of (exp(b x) - 1) / b for b = 2.28, 14 fractional bits
  localparam logic [15:0] C0 = 16'd16384;
  localparam logic [15:0] C1 = 16'd17203;
  localparam logic [15:0] C2 = 16'd12042;
  localparam logic [15:0] C3 = 16'd6322;
  localparam logic [15:0] C4 = 16'd2655;
  localparam logic [15:0] C5 = 16'd929;

  logic        [16:0] delta_abs;
  logic        [15:0] magnitude;
  logic        [31:0] product;
  logic        [16:0] partial;
  logic        [15:0] term;
  logic        [15:0] coefficient;
  logic        [15:0] acc_next;
  logic        [3:0]  steps;
  logic        [2:0]  terms;
  logic               busy;

  assign delta_abs = delta[16] ? 17'(-delta) : 17'(delta);

  // shift-and-add multiply, low half preloaded with the horner sum
  assign partial = {1'b0, product[31:16]} + (product[0] ? {1'b0, magnitude} : 17'd0);

  // the last step's product >> 16, taken before the register
  assign term = partial[16:1];

  always_comb begin
    case (terms)
      3'd5:    coefficient = C4;
      3'd4:    coefficient = C3;
      3'd3:    coefficient = C2;
      3'd2:    coefficient = C1;
      default: coefficient = C0;
    endcase
  end

  // every horner sum lies within 2289 and 62435 for any magnitude, so 16 bits hold it unsigned
  assign acc_next = negative ? coefficient - term : coefficient + term;

  // the final product's 14 fractional bits dropped, saturated, held until the next start
  assign shaped = product[31:30] != 2'd0 ? 16'hffff : product[29:14];

  // six products of 16 cycles, the result 96 cycles after start
  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      magnitude <= '0;
      negative  <= 1'b0;
      product   <= '0;
      steps     <= '0;
      terms     <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        magnitude <= delta_abs[16] ? 16'hffff : delta_abs[15:0];
        negative  <= delta[16];
        product   <= {16'd0, C5};
        steps     <= 4'd15;
        terms     <= 3'd5;
        busy      <= 1'b1;
      end else if (busy) begin
        steps <= steps - 4'd1;
        if (steps != 4'd0) begin
          product <= {partial, product[15:1]};
        end else if (terms != 3'd0) begin
          product <= {16'd0, acc_next};
          terms   <= terms - 3'd1;
        end else begin
          product <= {partial, product[15:1]};
          busy    <= 1'b0;
          done    <= 1'b1;
        end
      end
    end
  end

endmodule
