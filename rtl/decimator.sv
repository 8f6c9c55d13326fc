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

  // The sinc3/32 window spans three periods. A bit at phase p weighs T(32 - p) in this
  // period's count, 1024 - T(32 - p) - T(p - 1) in the next and T(p - 1) in the one after,
  // with T(k) = k (k + 1) / 2, so three sums replace the integrators and combs.
  logic [15:0] current;
  logic [15:0] following;
  logic [15:0] last;
  logic [9:0]  weight_current;
  logic [9:0]  weight_following;
  logic [9:0]  weight_last;
  logic [4:0]  phase;
  logic        dump;
  logic [1:0]  outputs;

  // weights by phase, 10 bits each: 0 this period's, 1 the next's, 2 the one after
  function automatic logic [319:0] weights(input int period);
    logic [319:0] table_bits;
    int now, later;
    for (int p = 0; p < 32; p++) begin
      now   = (32 - p) * (33 - p) / 2;
      later = p * (p - 1) / 2;
      table_bits[p * 10 +: 10] = 10'(period == 0 ? now : period == 2 ? later : 1024 - now - later);
    end
    return table_bits;
  endfunction

  localparam logic [319:0] CURRENT   = weights(0);
  localparam logic [319:0] FOLLOWING = weights(1);
  localparam logic [319:0] LAST      = weights(2);

  assign weight_current   = CURRENT[phase * 10 +: 10];
  assign weight_following = FOLLOWING[phase * 10 +: 10];
  assign weight_last      = LAST[phase * 10 +: 10];

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      current   <= '0;
      following <= '0;
      last      <= '0;
      phase     <= '0;
      dump      <= 1'b0;
    end else if (clear) begin
      current   <= '0;
      following <= '0;
      last      <= '0;
      phase     <= '0;
      dump      <= 1'b0;
    end else begin
      dump <= 1'b0;

      if (bit_valid) begin
        if (bit_q) begin
          current   <= current + {6'd0, weight_current};
          following <= following + {6'd0, weight_following};
          last      <= last + {6'd0, weight_last};
        end
        phase <= phase + 5'd1;
        dump  <= phase == 5'd31;
      end

      // the next bit is 32 cycles away, so the sums move on in the cycle after the count
      if (dump) begin
        current   <= following;
        following <= last;
        last      <= '0;
      end
    end
  end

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
        cnt    <= current;
        update <= 1'b1;
        if (outputs != 2'd2)
          outputs <= outputs + 2'd1;
        else
          full <= 1'b1;
      end
    end
  end

endmodule
