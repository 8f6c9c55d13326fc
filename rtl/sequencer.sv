`timescale 1ns/1ps

module sequencer #(
  parameter logic [15:0] START_CYCLES = 16'd2047,
  parameter logic [15:0] RETRY_CYCLES = 16'd16383
) (
  input  logic       ck16,
  input  logic       rst_n,
  input  logic       auto_mode,
  input  logic       mu_valid,
  input  logic       trim_loaded,
  input  logic       trim_load,
  input  logic       trim_busy,
  input  logic       search_done,
  input  logic       search_saturated,
  output logic       search_start,
  output logic       search_fail,
  output logic       loop_en,
  output logic       search_code,
  output logic [2:0] state_code
);

  typedef enum logic [2:0] {
    START, TEMPERATURE, WAIT_TRIM, SEARCH, LOOP, TRIM, MANUAL, RETRY
  } state_t;

  state_t      state;
  logic [15:0] timer;

  assign state_code  = state;
  assign loop_en     = state == LOOP;
  assign search_code = state == SEARCH || state == LOOP;

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      state        <= START;
      timer        <= '0;
      search_fail  <= 1'b0;
      search_start <= 1'b0;
    end else begin
      search_start <= 1'b0;

      // one timer serves the start and the wait before a repeated search
      if (search_done)
        search_fail <= search_saturated;
      if (state != START && state != RETRY)
        timer <= '0;
      else if (state == RETRY)
        timer <= timer + 16'd1;

      if (!auto_mode) begin
        state       <= MANUAL;
        search_fail <= 1'b0;
      end else if (trim_busy) begin
        state <= TRIM;
      end else begin
        case (state)
          // bias and ring start
          START: begin
            timer <= timer + 16'd1;
            if (timer == START_CYCLES)
              state <= TEMPERATURE;
          end

          TEMPERATURE, TRIM: begin
            if (mu_valid && trim_loaded) begin
              state        <= SEARCH;
              search_start <= 1'b1;
            end else if (mu_valid) begin
              state <= WAIT_TRIM;
            end else begin
              state <= TEMPERATURE;
            end
          end

          // a rewritten trim restarts the search
          WAIT_TRIM, SEARCH, LOOP, RETRY: begin
            if (trim_load || (state == WAIT_TRIM && trim_loaded)) begin
              state        <= SEARCH;
              search_start <= 1'b1;
            end else if (state == SEARCH && search_done && search_saturated) begin
              state <= RETRY;
            end else if (state == SEARCH && search_done) begin
              state <= LOOP;
            end else if (state == RETRY && timer == RETRY_CYCLES) begin
              state        <= SEARCH;
              search_start <= 1'b1;
            end
          end

          MANUAL:
            state <= START;

          default: state <= START;
        endcase
      end
    end
  end

endmodule
