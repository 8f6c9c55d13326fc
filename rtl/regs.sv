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
  input  logic        full,
  output logic [4:0]  band,
  output logic [9:0]  fine_preset,
  output logic [4:0]  phase_sel,
  output logic [15:0] target,
  output logic [15:0] k_i,
  output logic        loop_en,
  output logic        bias_en,
  output logic        out_en,
  output logic        div_rst_n,
  output logic        band_change
);

  localparam logic [3:0] ADDR_CONTROL   = 4'h0;
  localparam logic [3:0] ADDR_BAND      = 4'h1;
  localparam logic [3:0] ADDR_FINE      = 4'h2;
  localparam logic [3:0] ADDR_PHASE_SEL = 4'h3;
  localparam logic [3:0] ADDR_TARGET    = 4'h4;
  localparam logic [3:0] ADDR_K_I       = 4'h5;
  localparam logic [3:0] ADDR_FINE_LIVE = 4'hc;
  localparam logic [3:0] ADDR_CNT       = 4'hd;
  localparam logic [3:0] ADDR_STATUS    = 4'he;

  logic        write;
  logic        read;
  logic        div_run;
  logic [15:0] read_mux;

  assign write = bus_sel && bus_we;
  assign read  = bus_sel && !bus_we;

  // writable registers
  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      loop_en     <= 1'b0;
      bias_en     <= 1'b1;
      out_en      <= 1'b1;
      div_run     <= 1'b1;
      band        <= 5'd0;
      fine_preset <= FINE_RESET;
      phase_sel   <= 5'd0;
      target      <= 16'd16384;
      k_i         <= 16'd768;
      band_change <= 1'b0;
    end else begin
      band_change <= write && bus_addr == ADDR_BAND;

      if (write) begin
        case (bus_addr)
          ADDR_CONTROL:   {div_run, out_en, bias_en, loop_en} <= bus_wdata[3:0];
          ADDR_BAND:      band        <= bus_wdata[4:0];
          ADDR_FINE:      fine_preset <= bus_wdata[9:0];
          ADDR_PHASE_SEL: phase_sel   <= bus_wdata[4:0];
          ADDR_TARGET:    target      <= bus_wdata;
          ADDR_K_I:       k_i         <= bus_wdata;
          default: ;
        endcase
      end
    end
  end

  // divider reset held through the logic's own reset
  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n)
      div_rst_n <= 1'b0;
    else
      div_rst_n <= div_run;
  end

  // read-back
  always_comb begin
    case (bus_addr)
      ADDR_CONTROL:   read_mux = {12'd0, div_run, out_en, bias_en, loop_en};
      ADDR_BAND:      read_mux = {11'd0, band};
      ADDR_FINE:      read_mux = {6'd0, fine_preset};
      ADDR_PHASE_SEL: read_mux = {11'd0, phase_sel};
      ADDR_TARGET:    read_mux = target;
      ADDR_K_I:       read_mux = k_i;
      ADDR_FINE_LIVE: read_mux = {6'd0, fine_live};
      ADDR_CNT:       read_mux = cnt_last;
      ADDR_STATUS:    read_mux = {15'd0, full};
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
