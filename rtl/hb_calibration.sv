// ---------------------------------------------------------------------------
// hb_calibration.sv  dark-level SAR of the DAC and both trims
// ---------------------------------------------------------------------------
module hb_calibration (
  input  logic        wclk,
  input  logic        por,
  input  logic        start_i,
  input  logic        idle_i,
  input  logic [7:0]  decisions_i,
  input  logic [3:0]  final_shift_i,
  input  logic [7:0]  de_i,
  input  logic [7:0]  dodd_i,
  output logic [7:0]  dac_o,
  output logic [4:0]  trime_o,
  output logic [4:0]  trimo_o,
  output logic [7:0]  dac_even_o,
  output logic [7:0]  dac_odd_o,
  output logic        pdrstreq_o,
  output logic        pdholdreq_o,
  output logic        busy_o,
  output logic        calibrated_o,
  output logic        offset_flag_o,
  output logic        trim_saturated_o
);

  typedef enum logic [3:0] {
    CalIdle       = 4'd0,
    CalSettle     = 4'd1,
    CalDacEven    = 4'd2,
    CalDacOdd     = 4'd3,
    CalTrim       = 4'd4,
    CalRefineLow  = 4'd5,
    CalRefineHigh = 4'd6,
    CalLoad       = 4'd7,
    CalHold       = 4'd8
  } cal_state_e;

  localparam int unsigned WalkLimit = 4;

  cal_state_e  state_d, state_q;
  logic [7:0]  decisions_d, decisions_q;
  logic [3:0]  final_shift_d, final_shift_q;
  logic [1:0]  awake_d, awake_q;
  logic [2:0]  bit_d, bit_q;
  logic [7:0]  result_d, result_q;
  logic [4:0]  code_e_d, code_e_q, code_o_d, code_o_q;
  logic [7:0]  dac_d, dac_q;
  logic [4:0]  trime_d, trime_q, trimo_d, trimo_q;
  logic [7:0]  dac_even_d, dac_even_q, dac_odd_d, dac_odd_q;
  logic [1:0]  discard_d, discard_q;
  logic [12:0] words_left_d, words_left_q;
  logic [15:0] count_e_d, count_e_q, count_o_d, count_o_q;
  logic [15:0] low_e_d, low_e_q, low_o_d, low_o_q;
  logic        done_e_d, done_e_q, done_o_d, done_o_q;
  logic [2:0]  walks_d, walks_q;
  logic        high_e_d, high_e_q, high_o_d, high_o_q;
  logic        low_sat_e_d, low_sat_e_q, low_sat_o_d, low_sat_o_q;
  logic        pdrstreq_d, pdrstreq_q, pdholdreq_d, pdholdreq_q;
  logic        calibrated_d, calibrated_q;
  logic        offset_flag_d, offset_flag_q, trim_saturated_d, trim_saturated_q;

  // step sizes, from the settings latched at the start
  logic [4:0]  sar_words;
  logic [15:0] sar_half;
  logic [3:0]  shift;
  logic [12:0] final_words;
  logic [15:0] final_half;
  logic [16:0] final_total;

  assign sar_words   = (decisions_q[7:3] == 5'd0) ? 5'd1 : decisions_q[7:3];
  assign sar_half    = 16'(sar_words) << 2;
  assign shift       = (final_shift_q < 4'd3) ? 4'd3 : final_shift_q;
  assign final_words = 13'd1 << (shift - 4'd3);
  assign final_half  = 16'd1 << (shift - 4'd1);
  assign final_total = 17'd1 << shift;

  // decisions of the word read at the last edge
  // DE and DO settle late in the word, so only their counts are taken at the edge that reads them, and a
  // word's decisions reach the search one edge later.
  logic [3:0]  ones_e_d, ones_o_d, ones_e_q, ones_o_q;
  logic [15:0] sum_e, sum_o;
  logic        measuring, measured;

  always_comb begin
    ones_e_d = '0;
    ones_o_d = '0;
    for (int i = 0; i < 8; i++) begin
      ones_e_d = ones_e_d + 4'(de_i[i]);
      ones_o_d = ones_o_d + 4'(dodd_i[i]);
    end
  end

  assign sum_e     = count_e_q + 16'(ones_e_q);
  assign sum_o     = count_o_q + 16'(ones_o_q);
  assign measuring = (state_q == CalDacEven) || (state_q == CalDacOdd) || (state_q == CalTrim) ||
                     (state_q == CalRefineLow) || (state_q == CalRefineHigh);
  assign measured  = measuring && (discard_q == 2'd0) && (words_left_q == 13'd1);

  // Of c (deciding low) and c + 1 (deciding high), c + 1 is nearer the trip point when their midpoint still
  // decides low, that is when fewer than half of all their decisions are high.
  function automatic logic [4:0] nearest(input logic [4:0] code, input logic [15:0] low_count,
                                         input logic [15:0] high_count, input logic [15:0] half,
                                         input logic [16:0] total);
    if (code == 5'd31 || low_count > half) begin
      nearest = code;
    end else if (high_count < half) begin
      nearest = code + 5'd1;
    end else if (17'(low_count) + 17'(high_count) < total) begin
      nearest = code + 5'd1;
    end else begin
      nearest = code;
    end
  endfunction

  always_comb begin
    logic [7:0] kept;
    logic [4:0] kept_e, kept_o;
    logic [8:0] sum_codes;
    logic       walk_e, walk_o;

    state_d          = state_q;
    decisions_d      = decisions_q;
    final_shift_d    = final_shift_q;
    bit_d            = bit_q;
    result_d         = result_q;
    code_e_d         = code_e_q;
    code_o_d         = code_o_q;
    dac_d            = dac_q;
    trime_d          = trime_q;
    trimo_d          = trimo_q;
    dac_even_d       = dac_even_q;
    dac_odd_d        = dac_odd_q;
    discard_d        = discard_q;
    words_left_d     = words_left_q;
    count_e_d        = count_e_q;
    count_o_d        = count_o_q;
    low_e_d          = low_e_q;
    low_o_d          = low_o_q;
    done_e_d         = done_e_q;
    done_o_d         = done_o_q;
    walks_d          = walks_q;
    high_e_d         = high_e_q;
    high_o_d         = high_o_q;
    low_sat_e_d      = low_sat_e_q;
    low_sat_o_d      = low_sat_o_q;
    pdrstreq_d       = pdrstreq_q;
    pdholdreq_d      = pdholdreq_q;
    calibrated_d     = calibrated_q;
    offset_flag_d    = offset_flag_q;
    trim_saturated_d = trim_saturated_q;
    kept             = '0;
    kept_e           = '0;
    kept_o           = '0;
    sum_codes        = '0;
    walk_e           = 1'b0;
    walk_o           = 1'b0;

    // edges since IDLE was last seen high
    awake_d = idle_i ? 2'd0 : ((awake_q == 2'd3) ? awake_q : awake_q + 2'd1);

    // counting words
    if (measuring && !measured) begin
      if (discard_q != 2'd0) begin
        discard_d = discard_q - 2'd1;
      end else begin
        words_left_d = words_left_q - 13'd1;
        count_e_d    = sum_e;
        count_o_d    = sum_o;
      end
    end

    case (state_q)
      CalIdle: begin
        if (start_i) begin
          state_d          = CalSettle;
          decisions_d      = decisions_i;
          final_shift_d    = final_shift_i;
          pdrstreq_d       = 1'b1;
          calibrated_d     = 1'b0;
          offset_flag_d    = 1'b0;
          trim_saturated_d = 1'b0;
          dac_d            = 8'h80;
          trime_d          = 5'h10;
          trimo_d          = 5'h10;
        end
      end

      // The first trial code waits for the slicers' wake. Its word is then thrown away as usual.
      CalSettle: begin
        if (!idle_i && awake_q != 2'd0) begin
          state_d  = CalDacEven;
          bit_d    = 3'd7;
          result_d = '0;
          dac_d    = 8'h80;
        end
      end

      CalDacEven, CalDacOdd: begin
        if (measured) begin
          if (state_q == CalDacEven) begin
            kept = (sum_e < sar_half) ? dac_q : result_q;
          end else begin
            kept = (sum_o < sar_half) ? dac_q : result_q;
          end
          if (bit_q != 3'd0) begin
            bit_d    = bit_q - 3'd1;
            result_d = kept;
            dac_d    = kept | (8'd1 << (bit_q - 3'd1));
          end else if (state_q == CalDacEven) begin
            dac_even_d = kept;
            state_d    = CalDacOdd;
            bit_d      = 3'd7;
            result_d   = '0;
            dac_d      = 8'h80;
          end else begin
            dac_odd_d = kept;
            sum_codes = 9'(dac_even_q) + 9'(kept) + 9'd1;
            dac_d     = sum_codes[8:1];
            state_d   = CalTrim;
            bit_d     = 3'd4;
            code_e_d  = '0;
            code_o_d  = '0;
            trime_d   = 5'h10;
            trimo_d   = 5'h10;
          end
        end
      end

      CalTrim: begin
        if (measured) begin
          kept_e = (sum_e < sar_half) ? trime_q : code_e_q;
          kept_o = (sum_o < sar_half) ? trimo_q : code_o_q;
          code_e_d = kept_e;
          code_o_d = kept_o;
          if (bit_q != 3'd0) begin
            bit_d   = bit_q - 3'd1;
            trime_d = kept_e | (5'd1 << (bit_q - 3'd1));
            trimo_d = kept_o | (5'd1 << (bit_q - 3'd1));
          end else begin
            state_d  = CalRefineLow;
            trime_d  = kept_e;
            trimo_d  = kept_o;
            walks_d  = '0;
            done_e_d = 1'b0;
            done_o_d = 1'b0;
          end
        end
      end

      CalRefineLow: begin
        if (measured) begin
          low_e_d = sum_e;
          low_o_d = sum_o;
          trime_d = (done_e_q || code_e_q == 5'd31) ? code_e_q : code_e_q + 5'd1;
          trimo_d = (done_o_q || code_o_q == 5'd31) ? code_o_q : code_o_q + 5'd1;
          state_d = CalRefineHigh;
        end
      end

      CalRefineHigh: begin
        if (measured) begin
          // A slicer walks one code while c is already high or c + 1 still low, and settles on the nearer code
          // once the crossing lies between them.
          walk_e = !done_e_q && (walks_q < 3'(WalkLimit)) &&
                   ((low_e_q > final_half && code_e_q != 5'd0) || (sum_e < final_half && code_e_q != 5'd31));
          walk_o = !done_o_q && (walks_q < 3'(WalkLimit)) &&
                   ((low_o_q > final_half && code_o_q != 5'd0) || (sum_o < final_half && code_o_q != 5'd31));
          if (walk_e) begin
            code_e_d = (low_e_q > final_half) ? code_e_q - 5'd1 : code_e_q + 5'd1;
          end else if (!done_e_q) begin
            done_e_d    = 1'b1;
            code_e_d    = nearest(code_e_q, low_e_q, sum_e, final_half, final_total);
            high_e_d    = (code_e_q == 5'd31) && (low_e_q < final_half);
            low_sat_e_d = (code_e_q == 5'd0) && (low_e_q > final_half);
          end
          if (walk_o) begin
            code_o_d = (low_o_q > final_half) ? code_o_q - 5'd1 : code_o_q + 5'd1;
          end else if (!done_o_q) begin
            done_o_d    = 1'b1;
            code_o_d    = nearest(code_o_q, low_o_q, sum_o, final_half, final_total);
            high_o_d    = (code_o_q == 5'd31) && (low_o_q < final_half);
            low_sat_o_d = (code_o_q == 5'd0) && (low_o_q > final_half);
          end
          trime_d = code_e_d;
          trimo_d = code_o_d;
          if (walk_e || walk_o) begin
            walks_d = walks_q + 3'd1;
            state_d = CalRefineLow;
          end else begin
            state_d = CalLoad;
          end
        end
      end

      // final codes on the lane for one more reset word, then the dark hold
      CalLoad: begin
        state_d          = CalHold;
        pdrstreq_d       = 1'b0;
        pdholdreq_d      = 1'b1;
        offset_flag_d    = (dac_q == 8'hFF && (high_e_q || high_o_q)) ||
                           (dac_q == 8'h00 && (low_sat_e_q || low_sat_o_q));
        trim_saturated_d = high_e_q || high_o_q || low_sat_e_q || low_sat_o_q;
      end

      CalHold: begin
        state_d      = CalIdle;
        pdholdreq_d  = 1'b0;
        calibrated_d = 1'b1;
      end

      default: begin
        state_d = CalIdle;
      end
    endcase

    // A new trial code was written at this edge. A word is read from DE and DO 12 bits after its last pad bit
    // ends, so the next three counts still hold decisions taken before the code reached the slicers,
    // and all three are thrown away.
    if (measuring ? (measured && state_d != CalLoad) : (state_d == CalDacEven)) begin
      discard_d    = 2'd3;
      count_e_d    = '0;
      count_o_d    = '0;
      words_left_d = (state_d == CalRefineLow || state_d == CalRefineHigh) ? final_words : 13'(sar_words);
    end
  end

  always_ff @(posedge wclk or posedge por) begin
    if (por) begin
      state_q          <= CalIdle;
      decisions_q      <= 8'd8;
      final_shift_q    <= 4'd10;
      awake_q          <= 2'd3;
      bit_q            <= '0;
      result_q         <= '0;
      code_e_q         <= 5'h10;
      code_o_q         <= 5'h10;
      dac_q            <= 8'h80;
      trime_q          <= 5'h10;
      trimo_q          <= 5'h10;
      dac_even_q       <= 8'h80;
      dac_odd_q        <= 8'h80;
      discard_q        <= 2'd0;
      ones_e_q         <= '0;
      ones_o_q         <= '0;
      words_left_q     <= '0;
      count_e_q        <= '0;
      count_o_q        <= '0;
      low_e_q          <= '0;
      low_o_q          <= '0;
      done_e_q         <= 1'b0;
      done_o_q         <= 1'b0;
      walks_q          <= '0;
      high_e_q         <= 1'b0;
      high_o_q         <= 1'b0;
      low_sat_e_q      <= 1'b0;
      low_sat_o_q      <= 1'b0;
      pdrstreq_q       <= 1'b0;
      pdholdreq_q      <= 1'b0;
      calibrated_q     <= 1'b0;
      offset_flag_q    <= 1'b0;
      trim_saturated_q <= 1'b0;
    end else begin
      state_q          <= state_d;
      decisions_q      <= decisions_d;
      final_shift_q    <= final_shift_d;
      awake_q          <= awake_d;
      bit_q            <= bit_d;
      result_q         <= result_d;
      code_e_q         <= code_e_d;
      code_o_q         <= code_o_d;
      dac_q            <= dac_d;
      trime_q          <= trime_d;
      trimo_q          <= trimo_d;
      dac_even_q       <= dac_even_d;
      dac_odd_q        <= dac_odd_d;
      discard_q        <= discard_d;
      ones_e_q         <= ones_e_d;
      ones_o_q         <= ones_o_d;
      words_left_q     <= words_left_d;
      count_e_q        <= count_e_d;
      count_o_q        <= count_o_d;
      low_e_q          <= low_e_d;
      low_o_q          <= low_o_d;
      done_e_q         <= done_e_d;
      done_o_q         <= done_o_d;
      walks_q          <= walks_d;
      high_e_q         <= high_e_d;
      high_o_q         <= high_o_d;
      low_sat_e_q      <= low_sat_e_d;
      low_sat_o_q      <= low_sat_o_d;
      pdrstreq_q       <= pdrstreq_d;
      pdholdreq_q      <= pdholdreq_d;
      calibrated_q     <= calibrated_d;
      offset_flag_q    <= offset_flag_d;
      trim_saturated_q <= trim_saturated_d;
    end
  end

  assign dac_o            = dac_q;
  assign trime_o          = trime_q;
  assign trimo_o          = trimo_q;
  assign dac_even_o       = dac_even_q;
  assign dac_odd_o        = dac_odd_q;
  assign pdrstreq_o       = pdrstreq_q;
  assign pdholdreq_o      = pdholdreq_q;
  assign busy_o           = (state_q != CalIdle);
  assign calibrated_o     = calibrated_q;
  assign offset_flag_o    = offset_flag_q;
  assign trim_saturated_o = trim_saturated_q;

endmodule
