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
  input  logic        half_i,
  output logic [15:0] word_o,
  output logic        valid_o,
  output logic        slip_o,
  output logic        locked_o,
  output logic [3:0]  slip_found_o,
  output logic        preamble_miss_o
);

  logic [15:0] older1_q, older2_q, older3_q;
  logic        data1_q, data2_q, data3_q, first1_q, first2_q;
  logic        fresh_q, half_q;
  logic        rejected_d, rejected_q;
  logic        locked_d, locked_q;
  logic [3:0]  found_d, found_q;
  logic [5:0]  offset_d, offset_q;
  logic [2:0]  pending_d, pending_q;
  logic        slip_d, slip_q;
  logic [15:0] word_d, word_q;
  logic        valid_d, valid_q;
  logic        miss_d, miss_q;

  // stream bit 2i from the even slicer, 2i + 1 from the odd one
  logic [15:0] incoming;
  always_comb begin
    for (int i = 0; i < 8; i++) begin
      incoming[2 * i]     = de_i[i];
      incoming[2 * i + 1] = dodd_i[i];
    end
  end

  // The last four words read, bit 0 the oldest. A word reaches DE and DO ReadLatency bits after its word clock
  // period, so the lock search runs two edges after a burst's first data word, when the window holds the
  // preamble and the data word at an offset of 0 to 32 bits whatever the burst's phase.
  logic [63:0] window, kept;
  assign window = {incoming, older1_q, older2_q, older3_q};
  assign kept   = {16'd0, older1_q, older2_q, older3_q};

  // lock search, lowest offset first
  logic       match;
  logic [5:0] match_at;
  always_comb begin
    match    = 1'b0;
    match_at = '0;
    for (int s = 32; s >= 0; s--) begin
      if (window[s +: 32] == LockPattern) begin
        match    = 1'b1;
        match_at = 6'(s);
      end
    end
  end

  // Preamble check at the offset kept since the lock. The preamble and every data word taken at that offset lie
  // in the words already registered, so no path from DE and DO runs through them.
  logic [15:0] preamble_wrong;
  logic [4:0]  preamble_errors;
  assign preamble_wrong = kept[offset_q +: 16] ^ PreambleWord;
  always_comb begin
    preamble_errors = '0;
    for (int i = 0; i < 16; i++) begin
      preamble_errors = preamble_errors + 5'(preamble_wrong[i]);
    end
  end

  logic found, late_miss, early_miss;
  assign found      = first2_q && !locked_q && match;
  assign late_miss  = first2_q && locked_q && (preamble_errors > PreambleErrors);
  assign early_miss = first2_q && !locked_q && !match;

  // The preamble's offset less the read latency is the burst's phase against its guard word. SLIP moves the word
  // clock by that phase, rounded down to 2 bits, so that later bursts meet their reset and hold windows, and the
  // odd bit and the latency stay in the offset at which the words are read. The phase is taken an edge after the
  // search, from the offset it kept, so that no path from DE and DO runs through the arithmetic.
  logic signed [6:0] phase;
  logic [3:0]        slip_bits;
  logic [2:0]        slips_left;
  logic [5:0]        latency, latency_before;
  assign latency        = 6'(half_i ? ReadLatencyHalf : ReadLatency);
  assign latency_before = 6'(half_q ? ReadLatencyHalf : ReadLatency);
  assign phase      = $signed({1'b0, offset_q}) - $signed({1'b0, latency});
  assign slip_bits  = (phase < 0) ? 4'd0 : (phase > 7'sd15) ? 4'd15 : phase[3:0];
  assign slips_left = fresh_q ? slip_bits[3:1] : pending_q;

  always_comb begin
    // each data word a word after the search's edge, when it lies at the offset itself
    word_d     = kept[offset_q +: 16];
    valid_d    = data3_q && locked_q && !rejected_q;
    rejected_d = first2_q ? late_miss : rejected_q;
    miss_d     = late_miss || early_miss;
    locked_d   = relock_i ? 1'b0 : (locked_q || found);
    found_d    = fresh_q ? slip_bits : found_q;

    // A SLIP makes its own word clock period 18 bits long, and 2 bits read about ReadLatency bits before it are
    // lost. It waits until the last data word has been read, and comes only between bursts. The words read from
    // the next edge on start 2 bits further on, but the word delivered there still lies in the older ones, so
    // the offset moves an edge later. A HALF change, which also comes only between bursts, moves it by the
    // change in read latency.
    slip_d    = (slips_left != 3'd0) && quiet_i && !data1_q;
    pending_d = slip_d ? slips_left - 3'd1 : slips_left;
    offset_d  = found ? match_at :
                locked_q ? (slip_q ? offset_q - 6'd2 : offset_q) + latency - latency_before : offset_q;
  end

  always_ff @(posedge wclk or posedge por) begin
    if (por) begin
      older1_q   <= '0;
      older2_q   <= '0;
      older3_q   <= '0;
      data1_q    <= 1'b0;
      data2_q    <= 1'b0;
      data3_q    <= 1'b0;
      fresh_q    <= 1'b0;
      half_q     <= 1'b0;
      first1_q   <= 1'b0;
      first2_q   <= 1'b0;
      rejected_q <= 1'b0;
      locked_q   <= 1'b0;
      found_q    <= '0;
      offset_q   <= '0;
      pending_q  <= '0;
      slip_q     <= 1'b0;
      word_q     <= '0;
      valid_q    <= 1'b0;
      miss_q     <= 1'b0;
    end else begin
      older1_q   <= incoming;
      older2_q   <= older1_q;
      older3_q   <= older2_q;
      data1_q    <= (kind_i == WordData);
      data2_q    <= data1_q;
      data3_q    <= data2_q;
      fresh_q    <= found;
      half_q     <= half_i;
      first1_q   <= first_data_i;
      first2_q   <= first1_q;
      rejected_q <= rejected_d;
      locked_q   <= locked_d;
      found_q    <= found_d;
      offset_q   <= offset_d;
      pending_q  <= pending_d;
      slip_q     <= slip_d;
      word_q     <= word_d;
      valid_q    <= valid_d;
      miss_q     <= miss_d;
    end
  end

  assign word_o          = word_q;
  assign valid_o         = valid_q;
  assign slip_o          = slip_q;
  assign locked_o        = locked_q;
  assign slip_found_o    = found_q;
  assign preamble_miss_o = miss_q;

endmodule
