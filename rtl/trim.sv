`timescale 1ns/1ps

module trim (
  input  logic        ck16,
  input  logic        rst_n,
  input  logic        ref_clk,
  input  logic        start_first,
  input  logic        start_second,
  input  logic        update,
  input  logic        full,
  input  logic [15:0] cnt,
  input  logic [15:0] mu_t,
  output logic        busy,
  output logic [4:0]  band,
  output logic [15:0] acc,
  output logic [4:0]  phase_sel,
  output logic        clear,
  output logic        write,
  output logic [4:0]  phase_sel_result,
  output logic [15:0] k_i,
  output logic [15:0] a0,
  output logic [15:0] a1,
  output logic [15:0] mu_t0,
  output logic [15:0] kdco_delta,
  output logic        fail
);

  // count windows in ref_clk periods, and the ck16 cycles they hold at 16 MHz
  localparam logic [1:0]  SHORT          = 2'd0;
  localparam logic [1:0]  LONG           = 2'd1;
  localparam logic [1:0]  CHECK_WINDOW   = 2'd2;
  localparam logic [16:0] SHORT_TARGET   = 17'd4096;
  localparam logic [16:0] LONG_TARGET    = 17'd16384;
  localparam logic [16:0] CHECK_TARGET   = 17'd65536;
  localparam logic [16:0] FREQ_TOLERANCE = 17'd64;
  // The band step keeps a band fast only above 16.145 MHz, 0.9% up, as band_search's margin of
  // 512 counts does at Kmu = 1.72. Both then choose the same band, and K_DCO is measured near
  // the code at which the loop runs (at tt the band one slower has a K_DCO about 4% lower).
  localparam logic [16:0] BAND_TARGET    = 17'd4133;

  // ref_clk timeouts, twice each window's ck16 cycles. With ref_clk present a window times out
  // only with ck16 above about 31.5 MHz, which no trial band reaches.
  localparam logic [17:0] SHORT_TIMEOUT  = 18'd8192;
  localparam logic [17:0] LONG_TIMEOUT   = 18'd32768;
  localparam logic [17:0] CHECK_TIMEOUT  = 18'd131072;

  // density per relative frequency is taken as 1.8, so 0.9 counts of density per count of ck16
  localparam logic [14:0] DENSITY_PER_COUNT = 15'd29491;

  // k_i = 64 * G * 64 * 16384 / (32 * Kmu * delta) with G = 0.16 and Kmu = 1.8
  localparam logic [31:0] KI_SCALE = 32'd186414;

  localparam logic [15:0] DENSITY_HALF = 16'd16384;
  // 0.25 to 0.75 widened by 0.0625 for the temperature swing between the trim points
  localparam logic [15:0] DENSITY_SPAN = 16'd10240;
  localparam logic [15:0] MU_MIN       = 16'd2048;
  localparam logic [1:0]  SKIP_EDGES   = 2'd2;

  typedef enum logic [3:0] {
    IDLE, BAND, FINE, CHECK, KDCO_LOW, KDCO_HIGH, WINDOW, FINISH, SLOPE, GAIN
  } state_t;

  state_t      state;
  logic        second;
  logic        first_done;

  // ref_clk synchroniser and edge
  logic [2:0]  ref_sync;
  logic        ref_edge;

  // frequency count over a number of ref_clk periods
  logic        measure;
  logic        counting;
  logic [1:0]  window;
  logic [12:0] window_edges;
  logic [1:0]  skip;
  logic [12:0] edges;
  logic [16:0] cycles;
  logic        measured;
  logic        fast;
  logic        band_fast;
  logic        near;
  logic        scanning;
  logic [17:0] waited;
  logic [17:0] limit;
  logic        timeout;

  // successive approximation
  logic [3:0]  bit_index;
  logic [15:0] weight;
  logic [9:0]  code_low;
  logic [16:0] count_low;
  logic [15:0] found;
  logic [15:0] delta_first;

  // demodulation windows
  logic [15:0] density_first [0:31];
  logic signed [7:0]  freq_offset;
  logic signed [22:0] correction;
  logic [4:0]  counts;
  logic [19:0] density_sum;
  logic [19:0] density_total;
  logic [15:0] density_two;
  logic signed [17:0] density_corrected;
  logic [15:0] density;
  logic [15:0] distance_two;
  logic        window_done;
  logic [15:0] distance;
  logic [15:0] distance_first;
  logic [15:0] score;
  logic [15:0] best_score;
  logic [15:0] best_first;
  logic [15:0] best_second;
  logic [15:0] mu_first;
  logic [15:0] mu_distance;
  logic        legal;

  // shaped distance between the points
  logic signed [16:0] mu_delta;
  logic [15:0] shaped;
  logic        shape_start;
  logic        shaped_done;

  // divider
  logic        divide;
  logic [31:0] numerator;
  logic [15:0] denominator;
  logic [31:0] quotient;
  logic        divided;
  logic        slope_negative;

  assign mu_delta    = $signed({1'b0, mu_t}) - $signed({1'b0, mu_first});
  assign legal       = best_score <= DENSITY_SPAN && mu_distance >= MU_MIN;
  assign shape_start = state == FINISH && legal;

  shape shape_0 (
    .ck16     (ck16),
    .rst_n    (rst_n),
    .start    (shape_start),
    .delta    (mu_delta),
    .shaped   (shaped),
    .negative (),
    .done     (shaped_done)
  );

  divider divider_0 (
    .ck16        (ck16),
    .rst_n       (rst_n),
    .start       (divide),
    .numerator   (numerator),
    .denominator (denominator),
    .quotient    (quotient),
    .done        (divided)
  );

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n)
      ref_sync <= '0;
    else
      ref_sync <= {ref_sync[1:0], ref_clk};
  end

  assign ref_edge = ref_sync[1] && !ref_sync[2];

  // count window, after a few edges for the ring to settle
  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      counting <= 1'b0;
      skip     <= '0;
      edges    <= '0;
      cycles   <= '0;
      measured <= 1'b0;
    end else begin
      measured <= 1'b0;
      if (measure) begin
        counting <= 1'b1;
        skip     <= SKIP_EDGES;
        edges    <= '0;
        cycles   <= '0;
      end else if (timeout) begin
        counting <= 1'b0;
      end else if (counting) begin
        if (edges != 13'd0 && cycles != 17'h1ffff)
          cycles <= cycles + 17'd1;
        if (ref_edge) begin
          if (skip != 2'd0)
            skip <= skip - 2'd1;
          else
            edges <= edges + 13'd1;
          if (skip == 2'd0 && edges == window_edges) begin
            counting <= 1'b0;
            measured <= 1'b1;
          end
        end
      end
    end
  end

  // ref_clk watch, in the window scan on the gap between edges as it counts no ref_clk
  assign scanning = state == WINDOW;
  assign limit    = scanning || window == SHORT ? SHORT_TIMEOUT
                  : window == LONG ? LONG_TIMEOUT : CHECK_TIMEOUT;
  assign timeout  = waited == limit;

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n)
      waited <= '0;
    else if (measure || timeout || !(counting || scanning) || (scanning && ref_edge))
      waited <= '0;
    else
      waited <= waited + 18'd1;
  end

  assign window_edges = window == SHORT ? 13'd256 : window == LONG ? 13'd1024 : 13'd4096;
  assign fast = cycles > (window == SHORT ? SHORT_TARGET : LONG_TARGET);
  assign band_fast = cycles > BAND_TARGET;
  assign near = (cycles > CHECK_TARGET ? cycles - CHECK_TARGET : CHECK_TARGET - cycles) <= FREQ_TOLERANCE;

  assign weight = 16'd1 << bit_index;

  // two counts decide whether a window is legal, and sixteen measure a legal one
  assign density_total = density_sum + {4'd0, cnt};
  assign density_two   = density_total[16:1];
  assign distance_two  = density_two > DENSITY_HALF ? density_two - DENSITY_HALF : DENSITY_HALF - density_two;
  assign window_done   = counts == 5'd16 || (counts == 5'd2 && distance_two > DENSITY_SPAN);

  // referred to exactly 16 MHz by the last count's offset
  assign correction = (freq_offset * $signed({1'b0, DENSITY_PER_COUNT})) >>> 15;
  assign density_corrected = $signed({2'b00, counts == 5'd16 ? density_total[19:4] : density_two})
                           - 18'(correction);

  always_comb begin
    if (density_corrected < 0)
      density = '0;
    else if (density_corrected > 18'sd32768)
      density = 16'd32768;
    else
      density = density_corrected[15:0];
  end

  assign distance = density > DENSITY_HALF ? density - DENSITY_HALF : DENSITY_HALF - density;
  assign distance_first = density_first[phase_sel] > DENSITY_HALF ?
                          density_first[phase_sel] - DENSITY_HALF : DENSITY_HALF - density_first[phase_sel];
  assign mu_distance = mu_t > mu_first ? mu_t - mu_first : mu_first - mu_t;
  assign score = distance > distance_first ? distance : distance_first;

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      state            <= IDLE;
      second           <= 1'b0;
      first_done       <= 1'b0;
      busy             <= 1'b0;
      band             <= '0;
      acc              <= '0;
      phase_sel        <= '0;
      clear            <= 1'b0;
      write            <= 1'b0;
      fail             <= 1'b0;
      measure          <= 1'b0;
      window           <= SHORT;
      bit_index        <= '0;
      code_low         <= '0;
      count_low        <= '0;
      found            <= '0;
      freq_offset      <= '0;
      delta_first      <= '0;
      counts           <= '0;
      density_sum      <= '0;
      best_score       <= '0;
      best_first       <= '0;
      best_second      <= '0;
      mu_first         <= '0;
      divide           <= 1'b0;
      numerator        <= '0;
      denominator      <= '0;
      slope_negative   <= 1'b0;
      phase_sel_result <= '0;
      k_i              <= '0;
      a0               <= '0;
      a1               <= '0;
      mu_t0            <= '0;
      kdco_delta       <= '0;
      for (int i = 0; i < 32; i++)
        density_first[i] <= '0;
    end else begin
      clear   <= 1'b0;
      write   <= 1'b0;
      fail    <= 1'b0;
      measure <= 1'b0;
      divide  <= 1'b0;

      if (timeout) begin
        state <= IDLE;
        busy  <= 1'b0;
        fail  <= 1'b1;
      end else case (state)
        IDLE: begin
          if (start_first || (start_second && first_done)) begin
            state       <= BAND;
            second      <= start_second;
            busy        <= 1'b1;
            band        <= 5'd16;
            acc         <= 16'(512 * 64);
            bit_index   <= 4'd4;
            window      <= SHORT;
            measure     <= 1'b1;
            clear       <= 1'b1;
          end else if (start_second) begin
            fail <= 1'b1;
          end
        end

        // band with the code at mid-range, a fast ring keeps the bit
        BAND: if (measured) begin
          if (bit_index == 4'd0) begin
            band      <= band_fast ? band : band & ~5'd1;
            state     <= FINE;
            bit_index <= 4'd15;
            acc       <= 16'h8000;
          end else begin
            band      <= (band_fast ? band : band & ~weight[4:0]) | weight[5:1];
            bit_index <= bit_index - 4'd1;
          end
          measure <= 1'b1;
          clear   <= 1'b1;
        end

        // code down to a quarter LSB, the last two steps over the long window
        FINE: if (measured) begin
          if (bit_index == 4'd4) begin
            acc    <= (fast ? acc & ~weight : acc) | 16'h0008;
            state  <= CHECK;
            window <= CHECK_WINDOW;
          end else begin
            acc       <= (fast ? acc & ~weight : acc) | weight[15:1];
            bit_index <= bit_index - 4'd1;
            window    <= bit_index <= 4'd6 ? LONG : SHORT;
          end
          measure <= 1'b1;
        end

        CHECK: if (measured) begin
          if (!near) begin
            state <= IDLE;
            busy  <= 1'b0;
            fail  <= 1'b1;
          end else begin
            found       <= acc;
            freq_offset <= 8'(cycles - CHECK_TARGET);
            window      <= LONG;
            code_low <= acc[15:6] < 10'd32 ? 10'd0 : acc[15:6] > 10'd991 ? 10'd959 : acc[15:6] - 10'd32;
            acc      <= {acc[15:6] < 10'd32 ? 10'd0 : acc[15:6] > 10'd991 ? 10'd959 : acc[15:6] - 10'd32, 6'd0};
            state    <= KDCO_LOW;
            measure  <= 1'b1;
          end
        end

        // K_DCO from two codes 64 apart
        KDCO_LOW: if (measured) begin
          count_low <= cycles;
          acc       <= {code_low + 10'd64, 6'd0};
          state     <= KDCO_HIGH;
          measure   <= 1'b1;
        end

        KDCO_HIGH: if (measured) begin
          if (cycles <= count_low || cycles - count_low > 17'hffff) begin
            state <= IDLE;
            busy  <= 1'b0;
            fail  <= 1'b1;
          end else begin
            kdco_delta  <= 16'(cycles - count_low);
            acc         <= found;
            phase_sel   <= '0;
            best_score  <= 16'hffff;
            counts      <= '0;
            density_sum <= '0;
            clear       <= 1'b1;
            state       <= WINDOW;
          end
        end

        // the first full count still holds bits from the modulator's reset, so it is skipped
        WINDOW: if (update && full) begin
          counts <= counts + 5'd1;
          if (counts != 5'd0)
            density_sum <= density_total;
          if (window_done) begin
            counts      <= '0;
            density_sum <= '0;
            if (!second)
              density_first[phase_sel] <= density;
            else if (score < best_score) begin
              best_score       <= score;
              phase_sel_result <= phase_sel;
              best_first       <= density_first[phase_sel];
              best_second      <= density;
            end

            if (phase_sel != 5'd31) begin
              phase_sel <= phase_sel + 5'd1;
              clear     <= 1'b1;
            end else if (!second) begin
              state       <= IDLE;
              busy        <= 1'b0;
              first_done  <= 1'b1;
              mu_first    <= mu_t;
              delta_first <= kdco_delta;
            end else begin
              state <= FINISH;
            end
          end
        end

        // common window legal at both points, and the points far enough apart
        FINISH: begin
          if (!legal) begin
            state <= IDLE;
            busy  <= 1'b0;
            fail  <= 1'b1;
          end else begin
            slope_negative <= (best_second < best_first) ^ (mu_t < mu_first);
            numerator      <= {4'd0, (best_second > best_first ? best_second - best_first
                                                              : best_first - best_second), 12'd0};
            state          <= SLOPE;
          end
        end

        // a1 = (d2 - d1) / shape(mu2 - mu1), 12 fractional bits, clipped
        SLOPE: begin
          if (shaped_done) begin
            denominator <= shaped;
            divide      <= 1'b1;
          end
          if (divided) begin
            if (quotient > 32'd32767)
              a1 <= slope_negative ? 16'h8001 : 16'h7fff;
            else
              a1 <= slope_negative ? 16'(-quotient[15:0]) : quotient[15:0];
            a0          <= best_first;
            mu_t0       <= mu_first;
            numerator   <= KI_SCALE;
            denominator <= 16'(({1'b0, delta_first} + {1'b0, kdco_delta}) >> 1);
            divide      <= 1'b1;
            state       <= GAIN;
          end
        end

        GAIN: if (divided) begin
          k_i   <= quotient > 32'hffff ? 16'hffff : quotient[15:0];
          write <= 1'b1;
          busy  <= 1'b0;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
