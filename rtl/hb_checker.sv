// ---------------------------------------------------------------------------
// hb_checker.sv  PRBS7 check of the data words
// ---------------------------------------------------------------------------
module hb_checker (
  input  logic        wclk,
  input  logic        por,
  input  logic        restart_i,
  input  logic [15:0] word_i,
  input  logic        valid_i,
  output logic [15:0] error_words_o,
  output logic [15:0] error_bits_o,
  output logic [7:0]  checked_words_o
);

  logic [6:0]  state_d, state_q, state_next;
  logic [15:0] expected;
  logic [15:0] error_words_d, error_words_q;
  logic [15:0] error_bits_d, error_bits_q;
  logic [7:0]  checked_d, checked_q;
  logic [4:0]  wrong;

  hb_prbs7 u_prbs7 (
    .state_i (state_q),
    .bits_o  (expected),
    .state_o (state_next)
  );

  always_comb begin
    wrong = '0;
    for (int i = 0; i < 16; i++) begin
      wrong = wrong + 5'(word_i[i] ^ expected[i]);
    end
  end

  // counters saturate
  always_comb begin
    state_d       = state_q;
    error_words_d = error_words_q;
    error_bits_d  = error_bits_q;
    checked_d     = checked_q;
    if (restart_i) begin
      state_d       = 7'h7F;
      error_words_d = '0;
      error_bits_d  = '0;
      checked_d     = '0;
    end else if (valid_i) begin
      state_d = state_next;
      if (checked_q != 8'hFF) begin
        checked_d = checked_q + 8'd1;
      end
      if (wrong != 5'd0 && error_words_q != 16'hFFFF) begin
        error_words_d = error_words_q + 16'd1;
      end
      if (17'(error_bits_q) + 17'(wrong) > 17'hFFFF) begin
        error_bits_d = 16'hFFFF;
      end else begin
        error_bits_d = error_bits_q + 16'(wrong);
      end
    end
  end

  always_ff @(posedge wclk or posedge por) begin
    if (por) begin
      state_q       <= 7'h7F;
      error_words_q <= '0;
      error_bits_q  <= '0;
      checked_q     <= '0;
    end else begin
      state_q       <= state_d;
      error_words_q <= error_words_d;
      error_bits_q  <= error_bits_d;
      checked_q     <= checked_d;
    end
  end

  assign error_words_o   = error_words_q;
  assign error_bits_o    = error_bits_q;
  assign checked_words_o = checked_q;

endmodule
