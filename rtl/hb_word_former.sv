// ---------------------------------------------------------------------------
// hb_word_former.sv  16-bit words from the demux, slip search
// ---------------------------------------------------------------------------
module hb_word_former
  import hb_pkg::*;
(
  input  logic        wclk,
  input  logic        por,
  input  logic [7:0]  de_i,
  input  logic [7:0]  dodd_i,
  input  word_kind_e  kind_i,
  input  logic        first_data_i,
  input  logic        quiet_i,
  input  logic        relock_i,
  output logic [15:0] word_o,
  output logic        valid_o,
  output logic        slip_o,
  output logic        locked_o,
  output logic [3:0]  slip_found_o,
  output logic        preamble_miss_o
);

  logic [15:0] prev_d, prev_q, older_d, older_q;
  logic        data_d, data_q, first_d, first_q;
  logic        rejected_d, rejected_q;
  logic        locked_d, locked_q;
  logic [3:0]  found_d, found_q;
  logic [3:0]  offset_d, offset_q;
  logic [2:0]  pending_d, pending_q;
  logic        slip_d, slip_q, slipped_d, slipped_q;
  logic [15:0] word_d, word_q;
  logic        valid_d, valid_q;
  logic        miss_d, miss_q;

  // the word stage's copy of the lock stage, one word behind
  logic        data_w, first_w, locked_w, found_w, early_w;
  logic [3:0]  check_offset_w, word_offset_w;

  // stream bit 2i from the even slicer, 2i + 1 from the odd one
  logic [15:0] incoming;
  always_comb begin
    for (int i = 0; i < 8; i++) begin
      incoming[2 * i]     = de_i[i];
      incoming[2 * i + 1] = dodd_i[i];
    end
  end

  // search over the last three words, lowest slip first
  logic [47:0] window;
  logic        match;
  logic [3:0]  match_slip;
  assign window = {incoming, prev_q, older_q};

  always_comb begin
    match      = 1'b0;
    match_slip = '0;
    for (int s = 15; s >= 0; s--) begin
      if (window[s +: 32] == LockPattern) begin
        match      = 1'b1;
        match_slip = 4'(s);
      end
    end
  end

  // The word stage works a word behind the lock search, on {prev_q, older_q}, which hold the words that the search
  // saw as {incoming, prev_q}. DE and DO settle late in the word, so only the search itself runs from them.
  logic [31:0] behind;
  logic [15:0] preamble_wrong;
  logic [4:0]  preamble_errors;
  logic        late_miss, early_miss;
  assign behind         = {prev_q, older_q};
  assign preamble_wrong = behind[check_offset_w +: 16] ^ PreambleWord;

  always_comb begin
    preamble_errors = '0;
    for (int i = 0; i < 16; i++) begin
      preamble_errors = preamble_errors + 5'(preamble_wrong[i]);
    end
  end

  // Before the slip is known the lock search stands for the preamble check.
  assign late_miss  = first_w && locked_w && (preamble_errors > PreambleErrors);
  assign early_miss = first_q && !locked_q && !match;
  assign miss_d     = late_miss || early_w;

  // slip found on this word, and the offset at which it is read
  logic        found;
  logic [3:0]  offset;
  assign found  = first_q && !locked_q && match;
  assign offset = found ? match_slip : offset_q;

  always_comb begin
    older_d    = prev_q;
    prev_d     = incoming;
    data_d     = (kind_i == WordData);
    first_d    = first_data_i;
    word_d     = behind[word_offset_w +: 16];
    rejected_d = first_w ? late_miss : rejected_q;
    valid_d    = data_w && (locked_w || found_w) && !rejected_q;
    locked_d   = relock_i ? 1'b0 : (locked_q || found);
    found_d    = found ? match_slip : found_q;
    slipped_d  = slip_q;

    // A SLIP makes the next divider word 18 bits long, and 2 bits around it are never read. It is raised only
    // when neither this word nor the next carries data, and the words read from two edges later on start
    // 2 bits further on.
    offset_d  = found ? match_slip : (slipped_q ? offset_q - 4'd2 : offset_q);
    slip_d    = (pending_q != 3'd0) && quiet_i && !found;
    pending_d = found ? match_slip[3:1] : (slip_d ? pending_q - 3'd1 : pending_q);
  end

  always_ff @(posedge wclk or posedge por) begin
    if (por) begin
      prev_q         <= '0;
      older_q        <= '0;
      data_q         <= 1'b0;
      first_q        <= 1'b0;
      rejected_q     <= 1'b0;
      locked_q       <= 1'b0;
      found_q        <= '0;
      offset_q       <= '0;
      pending_q      <= '0;
      slip_q         <= 1'b0;
      slipped_q      <= 1'b0;
      word_q         <= '0;
      valid_q        <= 1'b0;
      miss_q         <= 1'b0;
      data_w         <= 1'b0;
      first_w        <= 1'b0;
      locked_w       <= 1'b0;
      found_w        <= 1'b0;
      early_w        <= 1'b0;
      check_offset_w <= '0;
      word_offset_w  <= '0;
    end else begin
      prev_q         <= prev_d;
      older_q        <= older_d;
      data_q         <= data_d;
      first_q        <= first_d;
      rejected_q     <= rejected_d;
      locked_q       <= locked_d;
      found_q        <= found_d;
      offset_q       <= offset_d;
      pending_q      <= pending_d;
      slip_q         <= slip_d;
      slipped_q      <= slipped_d;
      word_q         <= word_d;
      valid_q        <= valid_d;
      miss_q         <= miss_d;
      data_w         <= data_q;
      first_w        <= first_data_i;
      locked_w       <= locked_q;
      found_w        <= found;
      early_w        <= early_miss;
      check_offset_w <= offset_q;
      word_offset_w  <= offset;
    end
  end

  assign word_o          = word_q;
  assign valid_o         = valid_q;
  assign slip_o          = slip_q;
  assign locked_o        = locked_q;
  assign slip_found_o    = found_q;
  assign preamble_miss_o = miss_q;

endmodule
