`timescale 1ns/1ps

module trim (
  input  logic               ck16,
  input  logic               rst_n,
  input  logic               ref_clk,
  input  logic               start_first,
  input  logic               start_second,
  input  logic               update,
  input  logic               full,
  input  logic        [15:0] cnt,
  input  logic        [15:0] mu_t,
  input  logic signed [16:0] mu_delta,
  input  logic               shape_taken,
  input  logic        [15:0] shaped,
  input  logic               shaped_done,
  output logic               shape_request,
  output logic               busy,
  output logic        [4:0]  band,
  output logic        [15:0] acc,
  output logic        [4:0]  phase_sel,
  output logic               clear,
  output logic               write,
  output logic        [4:0]  phase_sel_result,
  output logic        [15:0] k_i,
  output logic        [15:0] a0,
  output logic        [15:0] a1,
  output logic        [15:0] mu_t0,
  output logic        [15:0] kdco_delta,
  output logic        [7:0]  band_step,
  output logic               fail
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

  // Density per relative frequency is taken as 1.8, so 0.9 counts of density per count of ck16.
  // 115/128 truncates to the same correction as 29491/32768 for every offset the check passes.
  localparam logic [7:0] DENSITY_PER_COUNT = 8'd115;

  // k_i = 64 * G * 64 * 16384 / (32 * Kmu * delta) with G = 0.16 and Kmu = 1.8
  localparam logic [27:0] KI_SCALE = 28'd186414;

  localparam logic [15:0] DENSITY_HALF = 16'd16384;
  // 0.25 to 0.75 widened by 0.0625 for the temperature swing between the trim points
  localparam logic [15:0] DENSITY_SPAN = 16'd10240;
  localparam logic [15:0] DENSITY_LOW  = DENSITY_HALF - DENSITY_SPAN;
  localparam logic [15:0] DENSITY_HIGH = DENSITY_HALF + DENSITY_SPAN;
  localparam logic [1:0]  SKIP_EDGES   = 2'd2;

  typedef enum logic [3:0] {
    IDLE, BAND, FINE, CHECK, KDCO_LOW, KDCO_HIGH, WINDOW, FINISH, SLOPE, GAIN, NEIGHBOUR, SHIFT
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

  // successive approximation and K_DCO
  logic [3:0]  bit_index;
  logic [15:0] weight;
  logic [9:0]  code_low;
  logic [16:0] count_low;
  logic [15:0] found;
  logic [15:0] delta_first;
  logic [17:0] kdco_count;
  logic [16:0] step_reference;
  logic [16:0] step_difference;
  logic [16:0] step_magnitude;
  logic [10:0] step_count;

  // demodulation windows
  logic signed [7:0]  freq_offset;
  logic signed [15:0] correction;
  logic [4:0]  counts;
  logic [19:0] density_sum;
  logic [19:0] density_total;
  logic [15:0] density_two;
  logic signed [17:0] density_corrected;
  logic [15:0] density;
  logic        window_done;

  // the windows legal at the first point, the first two in phase_sel order
  logic [1:0]  kept;
  logic [4:0]  kept_index   [0:1];
  logic [15:0] kept_density [0:1];
  logic        match;
  logic        slot;
  logic [14:0] distance;
  logic [14:0] distance_first;
  logic [14:0] score;
  logic [16:0] step;
  logic [14:0] best_score;
  logic        best;
  logic [15:0] best_first;
  logic [15:0] best_second;
  logic [15:0] mu_first;
  logic        far_apart;
  logic        slope_negative;

  // divider
  logic        divide;
  logic [27:0] numerator;
  logic [15:0] denominator;
  logic [27:0] quotient;
  logic        divided;

  function automatic logic [14:0] from_half(input logic [15:0] value);
    logic [16:0] offset;
    offset = {1'b0, value} - {1'b0, DENSITY_HALF};
    return offset[16] ? 15'(-offset) : offset[14:0];
  endfunction

  function automatic logic outside(input logic [15:0] value);
    return value < DENSITY_LOW || value > DENSITY_HIGH;
  endfunction

  // the slope's division starts when tcomp's shape unit returns, the band step's when the
  // slope's ends and the gain's when the band step's ends
  assign step        = {1'b0, best_second} - {1'b0, best_first};
  assign divide      = (state == SLOPE && (shaped_done || divided)) || (state == SHIFT && divided);
  assign numerator   = state == SHIFT ? KI_SCALE
                     : divided ? {11'd0, step_count, 6'd0}
                     : {step[16] ? 16'(-step) : step[15:0], 12'd0};
  assign denominator = state == SLOPE && !divided ? shaped
                     : 16'(({1'b0, delta_first} + {1'b0, kdco_delta}) >> 1);

  divider divider_0 (
    .ck16        (ck16),
    .rst_n       (rst_n),
    .start       (divide),
    .numerator   (numerator),
    .denominator (denominator),
    .quotient    (quotient),
    .done        (divided)
  );

  // the registers take these at the write, and they hold until the next trim command
  assign phase_sel_result = kept_index[best];
  assign best_first       = kept_density[best];
  assign a0               = best_first;
  assign mu_t0            = mu_first;
  assign k_i              = quotient[27:16] != '0 ? 16'hffff : quotient[15:0];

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
        // cycles never passes waited, which stops the window at 2^17
        if (edges != 13'd0)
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

  // ref_clk watch, in the window scan on the gap between edges as it counts no ref_clk. Every
  // limit is a power of two and the count restarts from zero, so its bit marks the limit.
  assign scanning = state == WINDOW;
  assign limit    = scanning || window == SHORT ? SHORT_TIMEOUT
                  : window == LONG ? LONG_TIMEOUT : CHECK_TIMEOUT;
  assign timeout  = (waited & limit) != '0;

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n)
      waited <= '0;
    else if (measure || timeout || !(counting || scanning) || (scanning && ref_edge))
      waited <= '0;
    else
      waited <= waited + 18'd1;
  end

  assign window_edges = window == SHORT ? 13'd256 : window == LONG ? 13'd1024 : 13'd4096;
  assign fast         = cycles > (window == SHORT ? SHORT_TARGET : LONG_TARGET);
  assign band_fast    = cycles > BAND_TARGET;
  assign near         = cycles[16] ? cycles[15:0] <= 16'(FREQ_TOLERANCE)
                                   : cycles[15:0] >= 16'(CHECK_TARGET - FREQ_TOLERANCE);
  assign kdco_count   = {1'b0, cycles} - {1'b0, count_low};

  // the neighbour band differs in the lowest bit, and the found code counts 16384 plus a
  // quarter of the check's offset over the long window
  assign step_reference  = 17'd16384 + 17'($signed(freq_offset) >>> 2);
  assign step_difference = cycles - step_reference;
  assign step_magnitude  = step_difference[16] ? -step_difference : step_difference;
  assign code_low     = acc[15:6] < 10'd32 ? 10'd0 : acc[15:6] > 10'd991 ? 10'd959 : acc[15:6] - 10'd32;

  assign weight = 16'd1 << bit_index;

  // two counts decide whether a window is legal, and sixteen measure a legal one
  assign density_total = density_sum + {4'd0, cnt};
  assign density_two   = density_total[16:1];
  assign window_done   = counts == 5'd16 || (counts == 5'd2 && outside(density_two));

  // referred to exactly 16 MHz by the last count's offset
  assign correction = (freq_offset * $signed({1'b0, DENSITY_PER_COUNT})) >>> 7;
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

  // at the second point only the kept windows are scored, by their worse distance from 0.5
  assign slot  = kept == 2'd2 && kept_index[1] == phase_sel;
  assign match = slot || (kept != 2'd0 && kept_index[0] == phase_sel);
  assign distance       = from_half(density);
  assign distance_first = from_half(kept_density[slot]);
  assign score          = distance > distance_first ? distance : distance_first;

  // the readings must lie 2048 or more apart, so mu_delta outside -2047 to 2047
  assign far_apart = !(mu_delta[16:11] == 6'd0 || (mu_delta[16:11] == 6'h3f && mu_delta[10:0] != 11'd0));
  assign shape_request = state == FINISH;

  always_ff @(posedge ck16 or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      second          <= 1'b0;
      first_done      <= 1'b0;
      busy            <= 1'b0;
      band            <= '0;
      acc             <= '0;
      phase_sel       <= '0;
      clear           <= 1'b0;
      write           <= 1'b0;
      fail            <= 1'b0;
      measure         <= 1'b0;
      window          <= SHORT;
      bit_index       <= '0;
      count_low       <= '0;
      found           <= '0;
      freq_offset     <= '0;
      delta_first     <= '0;
      kdco_delta      <= '0;
      step_count      <= '0;
      band_step       <= '0;
      counts          <= '0;
      density_sum     <= '0;
      kept            <= '0;
      kept_index[0]   <= '0;
      kept_index[1]   <= '0;
      kept_density[0] <= '0;
      kept_density[1] <= '0;
      best_score      <= '0;
      best            <= 1'b0;
      best_second     <= '0;
      mu_first        <= '0;
      slope_negative  <= 1'b0;
      a1              <= '0;
    end else begin
      clear   <= 1'b0;
      write   <= 1'b0;
      fail    <= 1'b0;
      measure <= 1'b0;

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
            acc         <= {code_low, 6'd0};
            state       <= KDCO_LOW;
            measure     <= 1'b1;
          end
        end

        // K_DCO from two codes 64 apart
        KDCO_LOW: if (measured) begin
          count_low <= cycles;
          acc       <= {acc[15:6] + 10'd64, 6'd0};
          state     <= KDCO_HIGH;
          measure   <= 1'b1;
        end

        KDCO_HIGH: if (measured) begin
          if (kdco_count[17:16] != 2'd0 || kdco_count == '0) begin
            state <= IDLE;
            busy  <= 1'b0;
            fail  <= 1'b1;
          end else begin
            kdco_delta <= kdco_count[15:0];
            acc        <= found;
            band       <= band ^ 5'd1;
            state      <= NEIGHBOUR;
            measure    <= 1'b1;
          end
        end

        // the band step at the found code, to the band that differs in the lowest bit
        NEIGHBOUR: if (measured) begin
          step_count  <= step_magnitude[16:11] != '0 ? 11'd2047 : step_magnitude[10:0];
          band        <= band ^ 5'd1;
          phase_sel   <= '0;
          best_score  <= '1;
          counts      <= '0;
          density_sum <= '0;
          clear       <= 1'b1;
          state       <= WINDOW;
          if (!second)
            kept <= '0;
        end

        // the first full count still holds bits from the modulator's reset, so it is skipped
        WINDOW: if (update && full) begin
          counts <= counts + 5'd1;
          if (counts != 5'd0)
            density_sum <= density_total;
          if (window_done) begin
            counts      <= '0;
            density_sum <= '0;
            if (!second) begin
              if (!outside(density) && kept != 2'd2) begin
                kept_index[kept[0]]   <= phase_sel;
                kept_density[kept[0]] <= density;
                kept                  <= kept + 2'd1;
              end
            end else if (match && score < best_score) begin
              best_score  <= score;
              best        <= slot;
              best_second <= density;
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

        // tcomp's shape unit takes mu_t - mu_first. The common window must be legal at both
        // points and the readings far enough apart.
        FINISH: if (shape_taken) begin
          if ({1'b0, best_score} > DENSITY_SPAN || !far_apart) begin
            state <= IDLE;
            busy  <= 1'b0;
            fail  <= 1'b1;
          end else begin
            slope_negative <= step[16] ^ mu_delta[16];
            state          <= SLOPE;
          end
        end

        // a1 = (d2 - d1) / shape(mu2 - mu1), 12 fractional bits, clipped, then k_i
        SLOPE: if (divided) begin
          if (quotient[27:15] != '0)
            a1 <= slope_negative ? 16'h8001 : 16'h7fff;
          else
            a1 <= slope_negative ? 16'(-quotient[15:0]) : quotient[15:0];
          state <= SHIFT;
        end

        // the band step in fine codes, the step's count over K_DCO's count for 64 codes
        SHIFT: if (divided) begin
          band_step <= quotient[27:8] != '0 ? 8'd255 : quotient[7:0];
          state     <= GAIN;
        end

        GAIN: if (divided) begin
          write <= 1'b1;
          busy  <= 1'b0;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
