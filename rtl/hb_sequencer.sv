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
  input  logic       idle_enable_i,
  input  logic [3:0] lead_i,
  input  logic [7:0] data_words_i,
  input  logic [7:0] guard_limit_i,
  input  logic [7:0] reset_limit_i,
  input  logic [7:0] preamble_limit_i,
  input  logic [7:0] data_limit_i,
  output logic       pdrstreq_o,
  output logic       pdholdreq_o,
  output logic       idle_o,
  output word_kind_e kind_o,
  output logic       first_data_o,
  output logic       quiet_o,
  output logic [7:0] timeouts_o
);

  word_kind_e kind_d, kind_q;
  logic       pending_d, pending_q;
  logic [3:0] to_guard_d, to_guard_q;
  logic [7:0] data_count_d, data_count_q;
  logic       first_data_d, first_data_q;
  logic       pdrstreq_d, pdrstreq_q, pdholdreq_d, pdholdreq_q;
  logic       idle_d, idle_q;
  logic [7:0] timeouts_d, timeouts_q;

  // The guard must come at least one word after the strobe, because its reset request goes out a word earlier.
  logic [3:0] lead;
  assign lead = (lead_i == 4'd0) ? 4'd1 : lead_i;

  always_comb begin
    logic       accepted, active, guard_now, timeout;
    logic [3:0] count_next;

    kind_d       = kind_q;
    data_count_d = data_count_q;
    timeout      = 1'b0;

    // countdown from the strobe to the guard
    accepted = burst_start_i && enable_i && (8'(lead) <= guard_limit_i);
    if (burst_start_i && enable_i && !accepted) begin
      timeout = 1'b1;
    end
    active     = accepted || pending_q;
    count_next = accepted ? lead : to_guard_q - 4'd1;
    guard_now  = active && (count_next == 4'd0);
    pending_d  = active && !guard_now;
    to_guard_d = active ? count_next : to_guard_q;

    // kind of the word that starts now
    if (guard_now) begin
      kind_d       = WordGuard;
      data_count_d = '0;
    end else begin
      case (kind_q)
        WordGuard: begin
          if (preamble_limit_i == 8'd0) begin
            kind_d  = WordIdle;
            timeout = 1'b1;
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
            kind_d  = WordIdle;
            timeout = 1'b1;
          end else begin
            data_count_d = data_count_q + 8'd1;
          end
        end
        default: begin
          kind_d = WordIdle;
        end
      endcase
    end

    pdrstreq_d   = active && (count_next == 4'd1) && (reset_limit_i != 8'd0);
    if (active && (count_next == 4'd1) && (reset_limit_i == 8'd0)) begin
      timeout = 1'b1;
    end
    pdholdreq_d  = (kind_d == WordPreamble);
    first_data_d = (kind_q == WordPreamble) && (kind_d == WordData);
    idle_d       = idle_enable_i && enable_i && (kind_d == WordIdle) && !pending_d;
    timeouts_d   = (timeout && timeouts_q != 8'hFF) ? timeouts_q + 8'd1 : timeouts_q;
  end

  always_ff @(posedge wclk or posedge por) begin
    if (por) begin
      kind_q       <= WordIdle;
      pending_q    <= 1'b0;
      to_guard_q   <= '0;
      data_count_q <= '0;
      first_data_q <= 1'b0;
      pdrstreq_q   <= 1'b0;
      pdholdreq_q  <= 1'b0;
      idle_q       <= 1'b0;
      timeouts_q   <= '0;
    end else begin
      kind_q       <= kind_d;
      pending_q    <= pending_d;
      to_guard_q   <= to_guard_d;
      data_count_q <= data_count_d;
      first_data_q <= first_data_d;
      pdrstreq_q   <= pdrstreq_d;
      pdholdreq_q  <= pdholdreq_d;
      idle_q       <= idle_d;
      timeouts_q   <= timeouts_d;
    end
  end

  assign pdrstreq_o   = pdrstreq_q;
  assign pdholdreq_o  = pdholdreq_q;
  assign idle_o       = idle_q;
  assign kind_o       = kind_q;
  assign first_data_o = first_data_q;
  // A SLIP drops the first 2 bits after its edge, which belong to the word before or to this one, whatever the slip.
  assign quiet_o      = (kind_d != WordPreamble) && (kind_d != WordData) &&
                        (kind_q != WordPreamble) && (kind_q != WordData);
  assign timeouts_o   = timeouts_q;

endmodule
