// ---------------------------------------------------------------------------
// hb_registers.sv  MAC register port of hb_ctrl
// ---------------------------------------------------------------------------
module hb_registers
  import hb_pkg::*;
(
  input  logic        wclk,
  input  logic        por,
  input  logic        write_i,
  input  logic [3:0]  address_i,
  input  logic [15:0] write_data_i,
  output logic [15:0] read_data_o,

  input  logic        apply_i,
  input  logic        refresh_owed_i,
  output logic        half_toggled_o,
  output logic        half_o,
  output logic        idle_enable_o,
  output logic        relock_o,
  output logic        restart_o,
  output logic [3:0]  lead_o,
  output logic [7:0]  decisions_o,
  output logic [3:0]  final_shift_o,
  output logic [7:0]  data_words_o,
  output logic [7:0]  guard_limit_o,
  output logic [7:0]  reset_limit_o,
  output logic [7:0]  preamble_limit_o,
  output logic [7:0]  data_limit_o,

  input  logic [7:0]  dac_i,
  input  logic [4:0]  trime_i,
  input  logic [4:0]  trimo_i,
  input  logic [7:0]  dac_even_i,
  input  logic [7:0]  dac_odd_i,
  input  logic        calibrated_i,
  input  logic        busy_i,
  input  logic        offset_flag_i,
  input  logic        trim_saturated_i,
  input  logic        locked_i,
  input  logic [3:0]  slip_found_i,
  input  logic [15:0] error_words_i,
  input  logic [15:0] error_bits_i,
  input  logic [7:0]  checked_words_i,
  input  logic [7:0]  timeouts_i
);

  logic       half_d, half_q, idle_enable_d, idle_enable_q;
  logic [1:0] control_d, control_q;
  logic       control_pending_d, control_pending_q;
  logic [3:0] lead_d, lead_q, lead_floor, lead_held, final_shift_d, final_shift_q;
  logic [7:0] decisions_d, decisions_q, data_words_d, data_words_q;
  logic [7:0] guard_limit_d, guard_limit_q, reset_limit_d, reset_limit_q;
  logic [7:0] preamble_limit_d, preamble_limit_q, data_limit_d, data_limit_q;

  // HALF and idle enable wait for a quiet sequencer, because a HALF change shares the detectors' hold charge.
  always_comb begin
    half_d            = half_q;
    idle_enable_d     = idle_enable_q;
    control_d         = control_q;
    control_pending_d = control_pending_q;
    if (apply_i && control_pending_q) begin
      half_d            = control_q[0];
      idle_enable_d     = control_q[1];
      control_pending_d = 1'b0;
    end
    if (write_i && address_i == RegControl) begin
      control_d         = write_data_i[1:0];
      control_pending_d = 1'b1;
    end
  end

  assign half_toggled_o = apply_i && control_pending_q && (control_q[0] != half_q);

  // lead floor for the wake and for an owed window
  assign lead_floor = !idle_enable_q ? 4'd1 : (refresh_owed_i ? LeadRefresh : LeadIdle);
  assign lead_held  = (lead_q < lead_floor) ? lead_floor : lead_q;

  // writes
  always_comb begin
    lead_d           = lead_q;
    decisions_d      = decisions_q;
    final_shift_d    = final_shift_q;
    data_words_d     = data_words_q;
    guard_limit_d    = guard_limit_q;
    reset_limit_d    = reset_limit_q;
    preamble_limit_d = preamble_limit_q;
    data_limit_d     = data_limit_q;
    if (write_i) begin
      case (address_i)
        RegLead:       lead_d           = write_data_i[3:0];
        RegDecisions:  decisions_d      = write_data_i[7:0];
        RegFinalShift: final_shift_d    = write_data_i[3:0];
        RegDataWords:  data_words_d     = write_data_i[7:0];
        RegGuardLimit: guard_limit_d    = write_data_i[7:0];
        RegResetLimit: reset_limit_d    = write_data_i[7:0];
        RegPreLimit:   preamble_limit_d = write_data_i[7:0];
        RegDataLimit:  data_limit_d     = write_data_i[7:0];
        default: ;
      endcase
    end
  end

  // reads
  always_comb begin
    case (address_i)
      RegControl:    read_data_o = {14'd0, idle_enable_q, half_q};
      RegLead:       read_data_o = {12'd0, lead_held};
      RegDecisions:  read_data_o = {8'd0, decisions_q};
      RegFinalShift: read_data_o = {12'd0, final_shift_q};
      RegDataWords:  read_data_o = {8'd0, data_words_q};
      RegGuardLimit: read_data_o = {8'd0, guard_limit_q};
      RegResetLimit: read_data_o = {8'd0, reset_limit_q};
      RegPreLimit:   read_data_o = {8'd0, preamble_limit_q};
      RegDataLimit:  read_data_o = {8'd0, data_limit_q};
      RegCodes:      read_data_o = {8'd0, dac_i};
      RegTrims:      read_data_o = {3'd0, trimo_i, 3'd0, trime_i};
      RegStatus:     read_data_o = {4'd0, slip_found_i, 2'd0, control_pending_q, locked_i, trim_saturated_i,
                                    offset_flag_i, busy_i, calibrated_i};
      RegErrorWords: read_data_o = error_words_i;
      RegErrorBits:  read_data_o = error_bits_i;
      RegSarCodes:   read_data_o = {dac_odd_i, dac_even_i};
      RegCounts:     read_data_o = {timeouts_i, checked_words_i};
      default:       read_data_o = '0;
    endcase
  end

  always_ff @(posedge wclk or posedge por) begin
    if (por) begin
      half_q            <= 1'b0;
      idle_enable_q     <= 1'b1;
      control_q         <= 2'b10;
      control_pending_q <= 1'b0;
      lead_q            <= 4'd4;
      decisions_q       <= 8'd8;
      final_shift_q     <= 4'd10;
      data_words_q      <= 8'd2;
      guard_limit_q     <= 8'd8;
      reset_limit_q     <= 8'd2;
      preamble_limit_q  <= 8'd1;
      data_limit_q      <= 8'd64;
    end else begin
      half_q            <= half_d;
      idle_enable_q     <= idle_enable_d;
      control_q         <= control_d;
      control_pending_q <= control_pending_d;
      lead_q            <= lead_d;
      decisions_q       <= decisions_d;
      final_shift_q     <= final_shift_d;
      data_words_q      <= data_words_d;
      guard_limit_q     <= guard_limit_d;
      reset_limit_q     <= reset_limit_d;
      preamble_limit_q  <= preamble_limit_d;
      data_limit_q      <= data_limit_d;
    end
  end

  // one-word commands
  assign relock_o         = write_i && (address_i == RegControl) && write_data_i[2];
  assign restart_o        = write_i && (address_i == RegControl) && write_data_i[3];
  assign half_o           = half_q;
  assign idle_enable_o    = idle_enable_q;
  assign lead_o           = lead_held;
  assign decisions_o      = decisions_q;
  assign final_shift_o    = final_shift_q;
  assign data_words_o     = data_words_q;
  assign guard_limit_o    = guard_limit_q;
  assign reset_limit_o    = reset_limit_q;
  assign preamble_limit_o = preamble_limit_q;
  assign data_limit_o     = data_limit_q;

endmodule
