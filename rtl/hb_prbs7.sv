// ---------------------------------------------------------------------------
// hb_prbs7.sv  sixteen PRBS7 bits a word
// ---------------------------------------------------------------------------
module hb_prbs7 (
  input  logic [6:0]  state_i,
  output logic [15:0] bits_o,
  output logic [6:0]  state_o
);

  // x^7 + x^6 + 1, bit 0 of the word sent first
  always_comb begin
    logic [6:0] state;
    state = state_i;
    for (int i = 0; i < 16; i++) begin
      bits_o[i] = state[6];
      state     = {state[5:0], state[6] ^ state[5]};
    end
    state_o = state;
  end

endmodule
