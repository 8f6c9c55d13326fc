`timescale 1ns/1ps

module phase_select (
  input  logic       ck16,
  input  logic       rst_n,
  input  logic       d32,
  input  logic       bit_wb,
  input  logic [4:0] phase_sel,
  output logic       demod_pre,
  output logic       cmp_ck,
  output logic       bit_valid,
  output logic       bit_q
);

  logic       d32_last;
  logic [4:0] cycle;
  logic [4:0] next_cycle;
  logic [4:0] rise;
  logic       take;
  logic       bit_now;

  // edge 0 is the first edge that samples d32 high
  assign next_cycle = (d32 && !d32_last) ? 5'd0 : cycle + 5'd1;

  // A slow decision can reach the comparator's latch after cmp_ck falls. bit_wb is therefore
  // registered a period later, at w - 1, the edge that also decides demod_pre's rise for
  // window w, and that edge takes the window from bit_wb instead of bit_q.
  assign take    = next_cycle == phase_sel - 5'd1;
  assign bit_now = take ? bit_wb : bit_q;

  // demod_pre moves at w - 1 and w + 15, and phasegen retimes it on the next falling edge
  assign rise = phase_sel + {3'b000, bit_now, 1'b0} - 5'd1;

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      d32_last  <= 1'b1;
      cycle     <= 5'd0;
      demod_pre <= 1'b0;
      cmp_ck    <= 1'b0;
      bit_valid <= 1'b0;
      bit_q     <= 1'b0;
    end else begin
      d32_last <= d32;
      cycle    <= next_cycle;

      if (next_cycle == rise)
        demod_pre <= 1'b1;
      else if (next_cycle == rise + 5'd16)
        demod_pre <= 1'b0;

      if (next_cycle == phase_sel - 5'd4)
        cmp_ck <= 1'b1;
      else if (next_cycle == phase_sel - 5'd2)
        cmp_ck <= 1'b0;

      bit_valid <= take;
      if (take)
        bit_q <= bit_wb;
    end
  end

endmodule
