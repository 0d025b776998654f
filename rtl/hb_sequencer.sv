// ---------------------------------------------------------------------------
// hb_sequencer.sv  burst schedule, detector requests and idle
// ---------------------------------------------------------------------------
module hb_sequencer
  import hb_pkg::*;
(
  input  logic       wclk,
  input  logic       por,
  input  logic       burst_start_i,
  input  logic       enable_i,
  input  logic       busy_i,
  input  logic       idle_enable_i,
  input  logic [3:0] lead_i,
  input  logic [7:0] data_words_i,
  input  logic [7:0] guard_limit_i,
  input  logic [7:0] reset_limit_i,
  input  logic [7:0] preamble_limit_i,
  input  logic [7:0] data_limit_i,
  input  logic       half_toggled_i,
  input  logic       preamble_miss_i,
  output logic       pdrstreq_o,
  output logic       pdholdreq_o,
  output logic       idle_o,
  output word_kind_e kind_o,
  output logic       first_data_o,
  output logic       quiet_o,
  output logic       free_o,
  output logic       refresh_owed_o,
  output logic [7:0] timeouts_o
);

  word_kind_e kind_d, kind_q;
  logic       settled_d, settled_q;
  logic       pending_d, pending_q;
  logic       extra_d, extra_q;
  logic       owed_d, owed_q;
  logic       fresh_d, fresh_q;
  logic [3:0] to_guard_d, to_guard_q;
  logic [7:0] data_count_d, data_count_q;
  logic       first_data_d, first_data_q;
  logic       pdrstreq_d, pdrstreq_q, pdholdreq_d, pdholdreq_q;
  logic       idle_d, idle_q, idle_before_q;
  logic [7:0] timeouts_d, timeouts_q;

  // The guard must come at least one word after the strobe, because its reset request goes out a word earlier.
  logic [3:0] lead;
  assign lead = (lead_i == 4'd0) ? 4'd1 : lead_i;

  always_comb begin
    logic       guard_now, strobe_ok, extra_now, accepted, counting, awake_toggle;
    logic [3:0] count_old, count_next;
    logic [7:0] reset_words;
    logic [2:0] events;

    kind_d       = kind_q;
    data_count_d = data_count_q;
    events       = '0;

    // countdown from the strobe to the guard
    count_old   = to_guard_q - 4'd1;
    guard_now   = pending_q && (count_old == 4'd0);
    strobe_ok   = burst_start_i && enable_i && (!pending_q || guard_now);
    extra_now   = strobe_ok && owed_q && idle_q;
    reset_words = extra_now ? 8'd2 : 8'd1;
    accepted    = strobe_ok && (8'(lead) <= guard_limit_i) && (reset_words <= reset_limit_i);
    if (burst_start_i && !accepted) begin
      events = events + 3'd1;
    end
    counting   = accepted || (pending_q && !guard_now);
    count_next = accepted ? lead : count_old;
    pending_d  = counting;
    to_guard_d = counting ? count_next : to_guard_q;
    extra_d    = accepted ? extra_now : (counting && extra_q);

    // kind of the word that starts now
    if (guard_now) begin
      kind_d       = WordGuard;
      data_count_d = '0;
    end else begin
      case (kind_q)
        WordGuard: begin
          if (preamble_limit_i == 8'd0) begin
            kind_d = WordIdle;
            events = events + 3'd1;
          end else begin
            kind_d = WordPreamble;
          end
        end
        WordPreamble: begin
          kind_d       = WordData;
          data_count_d = 8'd1;
        end
        WordData: begin
          if (data_count_q >= data_words_i) begin
            kind_d = WordIdle;
          end else if (data_count_q >= data_limit_i) begin
            kind_d = WordIdle;
            events = events + 3'd1;
          end else begin
            data_count_d = data_count_q + 8'd1;
          end
        end
        default: begin
          kind_d = WordIdle;
        end
      endcase
    end
    if (preamble_miss_i) begin
      events = events + 3'd1;
    end

    // A HALF change shares charge onto the hold nodes. Awake, a reset window and a dark hold follow at once.
    // In idle the bleeds are off, so the window is owed to the next strobe and placed after its wake, or
    // given a whole word after the wake if the lane wakes without a strobe.
    awake_toggle = (half_toggled_i && !idle_q) || (owed_q && free_o && !idle_q && !idle_before_q);
    fresh_d      = awake_toggle;
    if (busy_i || (accepted && extra_now) || awake_toggle) begin
      owed_d = 1'b0;
    end else begin
      owed_d = owed_q || (half_toggled_i && idle_q);
    end

    pdrstreq_d   = (counting && (count_next == 4'd1)) || (counting && extra_d && (count_next == 4'd2)) ||
                   awake_toggle;
    pdholdreq_d  = (kind_d == WordPreamble) || fresh_q;
    first_data_d = (kind_q == WordPreamble) && (kind_d == WordData);
    settled_d    = (kind_q == WordIdle) && (kind_d == WordIdle);

    // IDLE waits for two whole dark words after the data. An unaligned burst's last bits lie in the first, and the
    // last data word is read from DE and DO only at the end of the second.
    idle_d       = idle_enable_i && enable_i && settled_d && settled_q && !pending_d && !fresh_d && !fresh_q;
    timeouts_d   = (9'(timeouts_q) + 9'(events) > 9'h0FF) ? 8'hFF : timeouts_q + 8'(events);
  end

  always_ff @(posedge wclk or posedge por) begin
    if (por) begin
      kind_q        <= WordIdle;
      settled_q     <= 1'b1;
      pending_q     <= 1'b0;
      extra_q       <= 1'b0;
      owed_q        <= 1'b0;
      fresh_q       <= 1'b0;
      to_guard_q    <= '0;
      data_count_q  <= '0;
      first_data_q  <= 1'b0;
      pdrstreq_q    <= 1'b0;
      pdholdreq_q   <= 1'b0;
      idle_q        <= 1'b0;
      idle_before_q <= 1'b0;
      timeouts_q    <= '0;
    end else begin
      kind_q        <= kind_d;
      settled_q     <= settled_d;
      pending_q     <= pending_d;
      extra_q       <= extra_d;
      owed_q        <= owed_d;
      fresh_q       <= fresh_d;
      to_guard_q    <= to_guard_d;
      data_count_q  <= data_count_d;
      first_data_q  <= first_data_d;
      pdrstreq_q    <= pdrstreq_d;
      pdholdreq_q   <= pdholdreq_d;
      idle_q        <= idle_d;
      idle_before_q <= idle_q;
      timeouts_q    <= timeouts_d;
    end
  end

  assign pdrstreq_o     = pdrstreq_q;
  assign pdholdreq_o    = pdholdreq_q;
  assign idle_o         = idle_q;
  assign kind_o         = kind_q;
  assign first_data_o   = first_data_q;
  // A SLIP drops 2 bits that were decided late in the word before its own, whatever the slip.
  assign quiet_o        = (kind_d != WordPreamble) && (kind_d != WordData) &&
                          (kind_q != WordPreamble) && (kind_q != WordData);
  assign free_o         = !pending_q && settled_q && !fresh_q && !burst_start_i;
  assign refresh_owed_o = owed_q;
  assign timeouts_o     = timeouts_q;

endmodule
