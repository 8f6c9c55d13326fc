`timescale 1ns/1ps

module decimator (
  input  logic        ck16,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        bit_valid,
  input  logic        bit_q,
  output logic [15:0] cnt,
  output logic        update,
  output logic        full
);

  // modulo 2^16 is enough because the result never leaves 0..32768
  logic [15:0] result;
  logic        dump;
  logic [1:0]  outputs;

  sinc3 #(.WIDTH(16), .IN_WIDTH(1)) filter (
    .ck16   (ck16),
    .rst_n  (rst_n),
    .clear  (clear),
    .strobe (bit_valid),
    .sample (bit_q),
    .result (result),
    .dump   (dump)
  );

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      outputs <= '0;
      cnt     <= '0;
      update  <= 1'b0;
      full    <= 1'b0;
    end else if (clear) begin
      outputs <= '0;
      update  <= 1'b0;
      full    <= 1'b0;
    end else begin
      update <= 1'b0;

      if (dump) begin
        cnt    <= result;
        update <= 1'b1;
        if (outputs != 2'd2)
          outputs <= outputs + 2'd1;
        else
          full <= 1'b1;
      end
    end
  end

endmodule
