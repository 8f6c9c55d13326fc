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
  logic [15:0] integ1, integ2, integ3;
  logic [15:0] sum1, sum2, sum3;
  logic [15:0] delay1, delay2, delay3;
  logic [15:0] comb1, comb2, comb3;
  logic [4:0]  phase;
  logic        dump;
  logic [1:0]  outputs;

  // integrators
  assign sum1 = integ1 + {15'd0, bit_q};
  assign sum2 = integ2 + sum1;
  assign sum3 = integ3 + sum2;

  // combs
  assign comb1 = integ3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      integ1  <= '0;
      integ2  <= '0;
      integ3  <= '0;
      delay1  <= '0;
      delay2  <= '0;
      delay3  <= '0;
      phase   <= '0;
      dump    <= 1'b0;
      outputs <= '0;
      cnt     <= '0;
      update  <= 1'b0;
      full    <= 1'b0;
    end else if (clear) begin
      integ1  <= '0;
      integ2  <= '0;
      integ3  <= '0;
      delay1  <= '0;
      delay2  <= '0;
      delay3  <= '0;
      phase   <= '0;
      dump    <= 1'b0;
      outputs <= '0;
      update  <= 1'b0;
      full    <= 1'b0;
    end else begin
      dump   <= 1'b0;
      update <= 1'b0;

      if (bit_valid) begin
        integ1 <= sum1;
        integ2 <= sum2;
        integ3 <= sum3;
        phase  <= phase + 5'd1;
        dump   <= (phase == 5'd31);
      end

      // the next bit is 32 cycles away, so the combs settle from integ3 in one cycle
      if (dump) begin
        delay1 <= integ3;
        delay2 <= comb1;
        delay3 <= comb2;
        cnt    <= comb3;
        update <= 1'b1;
        if (outputs != 2'd2)
          outputs <= outputs + 2'd1;
        else
          full <= 1'b1;
      end
    end
  end

endmodule
