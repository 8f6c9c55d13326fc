`timescale 1ns/1ps

module lock_detect #(
  parameter logic [15:0] THRESHOLD = 16'd32
) (
  input  logic               ck16,
  input  logic               rst_n,
  input  logic               active,
  input  logic               update,
  input  logic signed [16:0] error,
  output logic               locked
);

  localparam logic [3:0] LOCK_UPDATES = 4'd8;
  localparam logic [3:0] LOSS_UPDATES = 4'd4;

  logic       near;
  logic       judge;
  logic [3:0] under;
  logic [3:0] over;

  // loop_filter registers target - cnt at the update, so it is judged one cycle later
  assign near = error > -$signed({1'b0, THRESHOLD}) && error < $signed({1'b0, THRESHOLD});

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      judge  <= 1'b0;
      under  <= '0;
      over   <= '0;
      locked <= 1'b0;
    end else if (!active) begin
      judge  <= 1'b0;
      under  <= '0;
      over   <= '0;
      locked <= 1'b0;
    end else begin
      judge <= update;
      if (judge) begin
        if (near) begin
          over <= '0;
          if (under != LOCK_UPDATES)
            under <= under + 4'd1;
          if (under == LOCK_UPDATES - 4'd1)
            locked <= 1'b1;
        end else begin
          under <= '0;
          if (over != LOSS_UPDATES)
            over <= over + 4'd1;
          if (over == LOSS_UPDATES - 4'd1)
            locked <= 1'b0;
        end
      end
    end
  end

endmodule
