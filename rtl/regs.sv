`timescale 1ns/1ps

module regs #(
  parameter logic [9:0] FINE_RESET = 10'd1023
) (
  input  logic        ck16,
  input  logic        rst_n,
  input  logic        bus_sel,
  input  logic        bus_we,
  input  logic [3:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,
  input  logic [9:0]  fine_live,
  input  logic [15:0] cnt_last,
  input  logic [15:0] mu_t,
  input  logic [15:0] target_live,
  input  logic [15:0] kdco_delta,
  input  logic [2:0]  state_code,
  input  logic        full,
  input  logic        locked,
  input  logic        holdover,
  input  logic        freeze,
  input  logic        search_fail,
  input  logic        band_end,
  input  logic        band_stepped,
  input  logic        trim_busy,
  input  logic        trim_fail,
  input  logic        trim_write,
  input  logic [4:0]  trim_phase_sel,
  input  logic [7:0]  trim_band_step,
  input  logic [15:0] trim_k_i,
  input  logic [15:0] trim_a0,
  input  logic [15:0] trim_a1,
  input  logic [15:0] trim_mu_t0,
  output logic        auto_mode,
  output logic        loop_en,
  output logic        bias_en,
  output logic        out_enable,
  output logic        div_rst_n,
  output logic        spread_en,
  output logic [4:0]  band,
  output logic [9:0]  fine_preset,
  output logic [4:0]  phase_sel,
  output logic [7:0]  band_step,
  output logic [15:0] target,
  output logic [15:0] k_i,
  output logic [15:0] a0,
  output logic [15:0] a1,
  output logic [15:0] mu_t0,
  output logic        band_write,
  output logic        trim_start_first,
  output logic        trim_start_second,
  output logic        trim_loaded,
  output logic        trim_load,
  output logic        cal_fail
);

  localparam logic [3:0] ADDR_CONTROL   = 4'h0;
  localparam logic [3:0] ADDR_BAND      = 4'h1;
  localparam logic [3:0] ADDR_FINE      = 4'h2;
  localparam logic [3:0] ADDR_PHASE_SEL = 4'h3;
  localparam logic [3:0] ADDR_TARGET    = 4'h4;
  localparam logic [3:0] ADDR_K_I       = 4'h5;
  localparam logic [3:0] ADDR_A0        = 4'h6;
  localparam logic [3:0] ADDR_A1        = 4'h7;
  localparam logic [3:0] ADDR_MU_T0     = 4'h8;
  localparam logic [3:0] ADDR_COMMAND   = 4'h9;
  localparam logic [3:0] ADDR_MU_T      = 4'ha;
  localparam logic [3:0] ADDR_TARGET_IN = 4'hb;
  localparam logic [3:0] ADDR_FINE_LIVE = 4'hc;
  localparam logic [3:0] ADDR_CNT       = 4'hd;
  localparam logic [3:0] ADDR_STATUS    = 4'he;
  localparam logic [3:0] ADDR_KDCO      = 4'hf;

  logic        write;
  logic        read;
  logic        div_run;
  logic        trim_value_write;
  logic        command;
  logic        holdover_last;
  logic        stuck;
  logic        stepped;
  logic [15:0] status;
  logic [15:0] read_mux;

  assign write            = bus_sel && bus_we;
  assign read             = bus_sel && !bus_we;
  assign command          = write && bus_addr == ADDR_COMMAND;
  assign trim_value_write = write && (bus_addr == ADDR_PHASE_SEL || bus_addr == ADDR_K_I ||
                                      bus_addr == ADDR_A0 || bus_addr == ADDR_A1 ||
                                      bus_addr == ADDR_MU_T0);

  // writable registers, the trim values also from the trim engine
  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      auto_mode   <= 1'b1;
      loop_en     <= 1'b0;
      bias_en     <= 1'b1;
      out_enable  <= 1'b1;
      div_run     <= 1'b1;
      spread_en   <= 1'b0;
      band        <= 5'd0;
      fine_preset <= FINE_RESET;
      phase_sel   <= 5'd7;
      band_step   <= 8'd0;
      target      <= 16'd16384;
      k_i         <= 16'd768;
      a0          <= 16'd16384;
      a1          <= 16'd0;
      mu_t0       <= 16'd0;
      band_write  <= 1'b0;
    end else begin
      band_write <= write && bus_addr == ADDR_BAND;

      if (trim_write) begin
        phase_sel <= trim_phase_sel;
        band_step <= trim_band_step;
        k_i       <= trim_k_i;
        a0        <= trim_a0;
        a1        <= trim_a1;
        mu_t0     <= trim_mu_t0;
      end else if (write) begin
        case (bus_addr)
          ADDR_CONTROL:   {spread_en, auto_mode, div_run, out_enable, bias_en, loop_en} <= bus_wdata[5:0];
          ADDR_BAND:      band        <= bus_wdata[4:0];
          ADDR_FINE:      fine_preset <= bus_wdata[9:0];
          ADDR_PHASE_SEL: {band_step, phase_sel} <= {bus_wdata[15:8], bus_wdata[4:0]};
          ADDR_TARGET:    target      <= bus_wdata;
          ADDR_K_I:       k_i         <= bus_wdata;
          ADDR_A0:        a0          <= bus_wdata;
          ADDR_A1:        a1          <= bus_wdata;
          ADDR_MU_T0:     mu_t0       <= bus_wdata;
          default: ;
        endcase
      end
    end
  end

  // commands and flags
  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      trim_start_first  <= 1'b0;
      trim_start_second <= 1'b0;
      trim_loaded       <= 1'b0;
      trim_load         <= 1'b0;
      cal_fail          <= 1'b0;
      stuck             <= 1'b0;
      stepped           <= 1'b0;
      holdover_last     <= 1'b0;
    end else begin
      trim_start_first  <= command && bus_wdata[0];
      trim_start_second <= command && bus_wdata[1];
      trim_load         <= (command && bus_wdata[2]) || trim_write;
      holdover_last     <= holdover;

      if ((command && bus_wdata[2]) || trim_write)
        trim_loaded <= 1'b1;
      else if (trim_value_write)
        trim_loaded <= 1'b0;

      if (trim_fail)
        cal_fail <= 1'b1;
      else if (command && (bus_wdata[0] || bus_wdata[1]))
        cal_fail <= 1'b0;

      if (holdover && !holdover_last)
        stuck <= 1'b1;
      else if (command && bus_wdata[3])
        stuck <= 1'b0;

      if (band_stepped)
        stepped <= 1'b1;
      else if (command && bus_wdata[3])
        stepped <= 1'b0;
    end
  end

  // divider reset held through the logic's own reset
  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n)
      div_rst_n <= 1'b0;
    else
      div_rst_n <= div_run;
  end

  // a failing trim drops busy in the cycle of its fail pulse, which the status shows at once
  assign status = {2'd0, stepped, band_end, search_fail, state_code, trim_busy, freeze, trim_loaded, stuck,
                   cal_fail | trim_fail, holdover, locked, full};

  // read-back
  always_comb begin
    case (bus_addr)
      ADDR_CONTROL:   read_mux = {10'd0, spread_en, auto_mode, div_run, out_enable, bias_en, loop_en};
      ADDR_BAND:      read_mux = {11'd0, band};
      ADDR_FINE:      read_mux = {6'd0, fine_preset};
      ADDR_PHASE_SEL: read_mux = {band_step, 3'd0, phase_sel};
      ADDR_TARGET:    read_mux = target;
      ADDR_K_I:       read_mux = k_i;
      ADDR_A0:        read_mux = a0;
      ADDR_A1:        read_mux = a1;
      ADDR_MU_T0:     read_mux = mu_t0;
      ADDR_MU_T:      read_mux = mu_t;
      ADDR_TARGET_IN: read_mux = target_live;
      ADDR_FINE_LIVE: read_mux = {6'd0, fine_live};
      ADDR_CNT:       read_mux = cnt_last;
      ADDR_STATUS:    read_mux = status;
      ADDR_KDCO:      read_mux = kdco_delta;
      default:        read_mux = '0;
    endcase
  end

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n)
      bus_rdata <= '0;
    else if (read)
      bus_rdata <= read_mux;
  end

endmodule
