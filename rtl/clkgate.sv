`timescale 1ns/1ps

module clkgate (
  input  logic ck16,
  input  logic rst_n,
  input  logic enable,
  output logic out_en
);

  // out_en moves only on the falling edge, so the gate in outbuf never cuts a high phase.
  // a reset asserted while disabled and ck16 is high is the one exception, and gives one short pulse.
  always_ff @(negedge ck16 or negedge rst_n) begin
    if (!rst_n)
      out_en <= 1'b1;
    else
      out_en <= enable;
  end

endmodule
