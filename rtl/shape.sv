`timescale 1ns/1ps

module shape (
  input  logic               ck16,
  input  logic               rst_n,
  input  logic               start,
  input  logic signed [16:0] delta,
  input  logic signed [15:0] scale,
  input  logic               use_scale,
  output logic        [15:0] shaped,
  output logic        [19:0] scaled,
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
  logic        [31:0] product_next;
  logic        [3:0]  steps;
  logic        [2:0]  terms;
  logic               scaling;
  logic               busy;

  function automatic logic [15:0] saturated(input logic [17:0] value);
    return value[17:16] != 2'd0 ? 16'hffff : value[15:0];
  endfunction

  assign delta_abs = delta[16] ? 17'(-delta) : 17'(delta);

  // shift-and-add multiply, low half preloaded with the horner sum
  assign partial = {1'b0, product[31:16]} + (product[0] ? {1'b0, magnitude} : 17'd0);

  assign product_next = {partial, product[15:1]};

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
  assign shaped = saturated(product[31:14]);

  // the scaled product over 4096, for a scale with 12 fractional bits
  assign scaled = product[31:12];

  // six products of 16 cycles, the result 96 cycles after start. With use_scale a seventh
  // multiplies the saturated result by |scale|, and the result comes 112 cycles after start.
  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      magnitude <= '0;
      negative  <= 1'b0;
      product   <= '0;
      steps     <= '0;
      terms     <= '0;
      scaling   <= 1'b0;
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
        scaling   <= use_scale;
        busy      <= 1'b1;
      end else if (busy) begin
        steps <= steps - 4'd1;
        if (steps != 4'd0) begin
          product <= product_next;
        end else if (terms != 3'd0) begin
          product <= {16'd0, acc_next};
          terms   <= terms - 3'd1;
        end else if (scaling) begin
          magnitude <= saturated(product_next[31:14]);
          negative  <= negative ^ scale[15];
          product   <= {16'd0, scale[15] ? 16'(-scale) : 16'(scale)};
          scaling   <= 1'b0;
        end else begin
          product <= product_next;
          busy    <= 1'b0;
          done    <= 1'b1;
        end
      end
    end
  end

endmodule
