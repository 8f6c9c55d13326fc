`timescale 1ns/1ps

module holdover (
  input  logic ck16,
  input  logic rst_n,
  input  logic active,
  input  logic clear,
  input  logic bit_valid,
  input  logic bit_q,
  input  logic update,
  output logic freeze,
  output logic restore,
  output logic holdover
);

  localparam logic [6:0] FREEZE_RUN    = 7'd24;
  localparam logic [6:0] HOLDOVER_RUN  = 7'd64;
  localparam logic [3:0] QUIET_UPDATES = 4'd8;
  localparam logic [5:0] BLANK_BITS    = 6'd32;

  logic [6:0] run;
  logic       last;
  logic       long_run;
  logic [5:0] blank;
  logic [3:0] quiet;

  // run length of the raw bitstream. the modulator holds its last bit for a while after the
  // reset at a band change, so the first 32 bits after a change are left out, as in the search.
  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      run   <= '0;
      last  <= 1'b0;
      blank <= '0;
    end else if (clear) begin
      run   <= '0;
      blank <= BLANK_BITS;
    end else if (bit_valid) begin
      last <= bit_q;
      if (blank != 6'd0) begin
        blank <= blank - 6'd1;
        run   <= '0;
      end else if (run == 7'd0 || bit_q != last) begin
        run <= 7'd1;
      end else if (run != 7'd127) begin
        run <= run + 7'd1;
      end
    end
  end

  // freeze, holdover and their release after quiet updates
  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      freeze   <= 1'b0;
      restore  <= 1'b0;
      holdover <= 1'b0;
      long_run <= 1'b0;
      quiet    <= '0;
    end else begin
      restore <= 1'b0;

      // armed in closed loop only, because the search and the trim saturate healthy modulators
      if (!active) begin
        freeze   <= 1'b0;
        holdover <= 1'b0;
        long_run <= 1'b0;
        quiet    <= '0;
      end else begin
        if (run >= FREEZE_RUN) begin
          long_run <= 1'b1;
          if (!freeze) begin
            freeze  <= 1'b1;
            restore <= 1'b1;
          end
        end
        if (run >= HOLDOVER_RUN)
          holdover <= 1'b1;

        if (update) begin
          long_run <= run >= FREEZE_RUN;
          if (long_run || run >= FREEZE_RUN || !freeze)
            quiet <= '0;
          else
            quiet <= quiet + 4'd1;
        end

        if (freeze && quiet == QUIET_UPDATES) begin
          freeze   <= 1'b0;
          holdover <= 1'b0;
          quiet    <= '0;
        end
      end
    end
  end

endmodule
