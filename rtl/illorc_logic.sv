`timescale 1ns/1ps

module illorc_logic (
  input  logic        ck16,
  input  logic        rst_n,
  input  logic        ref_clk,
  input  logic        d32,
  input  logic        bit_wb,
  input  logic        bit_t,
  input  logic        bus_sel,
  input  logic        bus_we,
  input  logic [3:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [4:0]  band,
  output logic [9:0]  fine,
  output logic        dither,
  output logic        demod_pre,
  output logic        cmp_ck,
  output logic        int_rst,
  output logic        bias_en,
  output logic        out_en,
  output logic        div_rst_n,
  output logic        locked,
  output logic        holdover,
  output logic        cal_fail,
  output logic [15:0] bus_rdata
);

  // reset into band 0 at the top of the fine range, the fastest setting
  localparam logic [9:0]  FINE_RESET  = 10'd1023;
  localparam logic [15:0] SEARCH_CODE = 16'(512 * 64);

  logic               reset_n;
  logic [1:0]         reset_sync;

  // registers
  logic               auto_mode;
  logic               manual_loop_en;
  logic               out_enable;
  logic               spread_en;
  logic [4:0]         manual_band;
  logic [9:0]         fine_preset;
  logic [4:0]         phase_sel_reg;
  logic [7:0]         band_step;
  logic [15:0]        manual_target;
  logic [15:0]        k_i;
  logic [15:0]        a0;
  logic [15:0]        a1;
  logic [15:0]        mu_t0;
  logic               band_write;
  logic               trim_start_first;
  logic               trim_start_second;
  logic               trim_loaded;
  logic               trim_load;

  // loop
  logic [4:0]         phase_sel;
  logic [15:0]        target;
  logic [15:0]        tcomp_target;
  logic [15:0]        preset;
  logic               loop_en;
  logic               band_change;
  logic [4:0]         band_next;
  logic               change_next;
  logic               bit_valid;
  logic               bit_q;
  logic [15:0]        cnt;
  logic               update;
  logic               full;
  logic signed [16:0] error;
  logic [2:0]         int_rst_count;
  logic signed [9:0]  spread_code;
  logic signed [15:0] spread_offset;

  // sequencer, search and holdover
  logic               seq_loop_en;
  logic               search_code;
  logic [2:0]         state_code;
  logic               search_start;
  logic [4:0]         search_band;
  logic               search_change;
  logic               search_done;
  logic               search_saturated;
  logic               search_fail;
  logic               rule_closed;
  logic               jump;
  logic               jump_up;
  logic               applied;
  logic               held_low;
  logic               held_high;
  logic               band_end;
  logic               band_stepped;
  logic [13:0]        spread_depth;
  logic               freeze;
  logic               restore;

  // temperature and trim
  logic [15:0]        mu_t;
  logic               mu_valid;
  logic               trim_busy;
  logic [4:0]         trim_band;
  logic [15:0]        trim_acc;
  logic [4:0]         trim_phase_sel;
  logic               trim_clear;
  logic               trim_write;
  logic [4:0]         trim_phase_sel_result;
  logic [7:0]         trim_band_step;
  logic [15:0]        trim_k_i;
  logic [15:0]        trim_a0;
  logic [15:0]        trim_a1;
  logic [15:0]        trim_mu_t0;
  logic [15:0]        kdco_delta;
  logic               trim_fail;
  logic               shape_request;
  logic signed [16:0] shape_delta;
  logic               shape_taken;
  logic [15:0]        shaped;
  logic               trim_shaped;

  // reset synchroniser
  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  regs #(
    .FINE_RESET (FINE_RESET)
  ) regs_0 (
    .ck16              (ck16),
    .rst_n             (reset_n),
    .bus_sel           (bus_sel),
    .bus_we            (bus_we),
    .bus_addr          (bus_addr),
    .bus_wdata         (bus_wdata),
    .bus_rdata         (bus_rdata),
    .fine_live         (fine),
    .cnt_last          (cnt),
    .mu_t              (mu_t),
    .target_live       (target),
    .kdco_delta        (kdco_delta),
    .state_code        (state_code),
    .full              (full),
    .locked            (locked),
    .holdover          (holdover),
    .freeze            (freeze),
    .search_fail       (search_fail),
    .band_end          (band_end),
    .band_stepped      (band_stepped),
    .trim_busy         (trim_busy),
    .trim_fail         (trim_fail),
    .trim_write        (trim_write),
    .trim_phase_sel    (trim_phase_sel_result),
    .trim_band_step    (trim_band_step),
    .trim_k_i          (trim_k_i),
    .trim_a0           (trim_a0),
    .trim_a1           (trim_a1),
    .trim_mu_t0        (trim_mu_t0),
    .auto_mode         (auto_mode),
    .loop_en           (manual_loop_en),
    .bias_en           (bias_en),
    .out_enable        (out_enable),
    .div_rst_n         (div_rst_n),
    .spread_en         (spread_en),
    .band              (manual_band),
    .fine_preset       (fine_preset),
    .phase_sel         (phase_sel_reg),
    .band_step         (band_step),
    .target            (manual_target),
    .k_i               (k_i),
    .a0                (a0),
    .a1                (a1),
    .mu_t0             (mu_t0),
    .band_write        (band_write),
    .trim_start_first  (trim_start_first),
    .trim_start_second (trim_start_second),
    .trim_loaded       (trim_loaded),
    .trim_load         (trim_load),
    .cal_fail          (cal_fail)
  );

  sequencer sequencer_0 (
    .ck16             (ck16),
    .rst_n            (reset_n),
    .auto_mode        (auto_mode),
    .mu_valid         (mu_valid),
    .trim_loaded      (trim_loaded),
    .trim_load        (trim_load),
    .trim_busy        (trim_busy),
    .search_done      (search_done),
    .search_saturated (search_saturated),
    .search_start     (search_start),
    .search_fail      (search_fail),
    .loop_en          (seq_loop_en),
    .search_code      (search_code),
    .state_code       (state_code)
  );

  // the trim engine, the sequencer or the registers own band, code and loop
  always_comb begin
    if (trim_busy) begin
      band_next   = trim_band;
      change_next = trim_clear;
      preset      = trim_acc;
      loop_en     = 1'b0;
      phase_sel   = trim_phase_sel;
      target      = tcomp_target;
    end else if (auto_mode) begin
      band_next   = search_band;
      change_next = search_change;
      preset      = search_code ? SEARCH_CODE : {FINE_RESET, 6'd0};
      loop_en     = seq_loop_en;
      phase_sel   = phase_sel_reg;
      target      = tcomp_target;
    end else begin
      band_next   = manual_band;
      change_next = band_write;
      preset      = {fine_preset, 6'd0};
      loop_en     = manual_loop_en;
      phase_sel   = phase_sel_reg;
      target      = manual_target;
    end
  end

  always_ff @(posedge ck16 or negedge reset_n) begin
    if (!reset_n) begin
      band        <= '0;
      band_change <= 1'b0;
    end else begin
      band        <= band_next;
      band_change <= change_next;
    end
  end

  phase_select phase_select_0 (
    .ck16      (ck16),
    .rst_n     (reset_n),
    .d32       (d32),
    .bit_wb    (bit_wb),
    .phase_sel (phase_sel),
    .demod_pre (demod_pre),
    .cmp_ck    (cmp_ck),
    .bit_valid (bit_valid),
    .bit_q     (bit_q)
  );

  decimator decimator_0 (
    .ck16      (ck16),
    .rst_n     (reset_n),
    .clear     (band_change),
    .bit_valid (bit_valid),
    .bit_q     (bit_q),
    .cnt       (cnt),
    .update    (update),
    .full      (full)
  );

  // the band step acts only in the automatic loop, and the freeze and holdover block it
  assign rule_closed = auto_mode && seq_loop_en && !trim_busy;

  band_search band_search_0 (
    .ck16      (ck16),
    .rst_n     (reset_n),
    .start     (search_start),
    .bit_valid (bit_valid),
    .bit_q     (bit_q),
    .target    (target),
    .closed    (rule_closed),
    .blocked   (freeze || holdover),
    .applied   (applied),
    .held_low  (held_low),
    .held_high (held_high),
    .band      (search_band),
    .change    (search_change),
    .done      (search_done),
    .saturated (search_saturated),
    .jump      (jump),
    .jump_up   (jump_up),
    .band_end  (band_end),
    .stepped   (band_stepped)
  );

  holdover holdover_0 (
    .ck16         (ck16),
    .rst_n        (reset_n),
    .active       (loop_en),
    .clear        (band_change),
    .bit_valid    (bit_valid),
    .bit_q        (bit_q),
    .update       (update),
    .freeze       (freeze),
    .restore      (restore),
    .holdover     (holdover)
  );

  loop_filter #(
    .FINE_RESET (FINE_RESET)
  ) loop_filter_0 (
    .ck16       (ck16),
    .rst_n      (reset_n),
    .enable     (loop_en),
    .update     (update),
    .full       (full),
    .bit_strobe (bit_valid),
    .freeze     (freeze),
    .restore    (restore),
    .cnt        (cnt),
    .target     (target),
    .k_i        (k_i),
    .preset     (preset),
    .spread     (spread_code),
    .spread_on  (spread_en && loop_en),
    .depth      (spread_depth),
    .band_step  (band_step),
    .jump       (jump && rule_closed),
    .jump_up    (jump_up),
    .applied    (applied),
    .held_low   (held_low),
    .held_high  (held_high),
    .error      (error),
    .fine       (fine),
    .dither     (dither)
  );

  // the spread runs only with the loop, so the search and the trim never see it
  spread spread_0 (
    .ck16       (ck16),
    .rst_n      (reset_n),
    .enable     (spread_en && loop_en),
    .clear      (band_change),
    .bit_strobe (bit_valid),
    .k_i        (k_i),
    .spread     (spread_code),
    .offset     (spread_offset),
    .depth      (spread_depth)
  );

  lock_detect lock_detect_0 (
    .ck16   (ck16),
    .rst_n  (reset_n),
    .active (loop_en && full && !freeze),
    .update (update),
    .error  (error),
    .locked (locked)
  );

  tsense_decim tsense_decim_0 (
    .ck16      (ck16),
    .rst_n     (reset_n),
    .bit_valid (bit_valid),
    .bit_t     (bit_t),
    .mu_t      (mu_t),
    .mu_valid  (mu_valid)
  );

  // the trim takes tcomp's shape unit for one round at its second point
  tcomp tcomp_0 (
    .ck16         (ck16),
    .rst_n        (reset_n),
    .a0           (a0),
    .a1           (a1),
    .mu_t0        (mu_t0),
    .mu_t         (mu_t),
    .offset       (spread_offset),
    .borrow       (shape_request),
    .mu_borrow    (trim_mu_t0),
    .target       (tcomp_target),
    .delta        (shape_delta),
    .borrow_start (shape_taken),
    .shaped       (shaped),
    .borrow_done  (trim_shaped)
  );

  trim trim_0 (
    .ck16             (ck16),
    .rst_n            (reset_n),
    .ref_clk          (ref_clk),
    .start_first      (trim_start_first),
    .start_second     (trim_start_second),
    .update           (update),
    .full             (full),
    .cnt              (cnt),
    .mu_t             (mu_t),
    .mu_delta         (shape_delta),
    .shape_taken      (shape_taken),
    .shaped           (shaped),
    .shaped_done      (trim_shaped),
    .shape_request    (shape_request),
    .busy             (trim_busy),
    .band             (trim_band),
    .acc              (trim_acc),
    .phase_sel        (trim_phase_sel),
    .clear            (trim_clear),
    .write            (trim_write),
    .phase_sel_result (trim_phase_sel_result),
    .k_i              (trim_k_i),
    .a0               (trim_a0),
    .a1               (trim_a1),
    .mu_t0            (trim_mu_t0),
    .kdco_delta       (kdco_delta),
    .band_step        (trim_band_step),
    .fail             (trim_fail)
  );

  clkgate clkgate_0 (
    .ck16   (ck16),
    .rst_n  (reset_n),
    .enable (out_enable),
    .out_en (out_en)
  );

  // modulator integrator reset, eight cycles at each band change
  always_ff @(posedge ck16 or negedge reset_n) begin
    if (!reset_n) begin
      int_rst_count <= '0;
      int_rst       <= 1'b0;
    end else begin
      if (band_change)
        int_rst_count <= 3'd7;
      else if (int_rst_count != 3'd0)
        int_rst_count <= int_rst_count - 3'd1;
      int_rst <= band_change || int_rst_count != 3'd0;
    end
  end

endmodule
