// ---------------------------------------------------------------------------
// hb_ctrl.sv  lane control logic on WCLK
// ---------------------------------------------------------------------------
module hb_ctrl
  import hb_pkg::*;
(
  // lane side
  input  logic        wclk,
  input  logic        por,
  input  logic [7:0]  de,
  input  logic [7:0]  dodd,
  output logic        pdrstreq,
  output logic        pdholdreq,
  output logic        slip,
  output logic        idle,
  output logic        half,
  output logic [7:0]  dac,
  output logic [4:0]  trime,
  output logic [4:0]  trimo,

  // MAC side
  input  logic        burst_start,
  input  logic        cal_start,
  output logic [15:0] word,
  output logic        word_valid,
  output logic        calibrated,
  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data
);

  logic       idle_enable, relock, restart;
  logic [3:0] lead, final_shift;
  logic [7:0] decisions, data_words, guard_limit, reset_limit, preamble_limit, data_limit;

  logic [7:0] dac_even, dac_odd;
  logic       cal_pdrstreq, cal_pdholdreq, cal_busy, offset_flag, trim_saturated;

  logic       seq_pdrstreq, seq_pdholdreq, first_data, quiet, free, refresh_owed;
  logic       cal_go, apply, half_toggled, preamble_miss;
  word_kind_e kind;
  logic [7:0] timeouts;

  logic       locked;
  logic [3:0] slip_found;

  logic [15:0] error_words, error_bits;
  logic [7:0]  checked_words;

  // A calibration starts only on a quiet sequencer, and a control write is applied only then.
  assign cal_go = cal_start && free;
  assign apply  = free && !cal_busy && !cal_start;

  hb_registers u_registers (
    .wclk             (wclk),
    .por              (por),
    .write_i          (reg_write),
    .address_i        (reg_address),
    .write_data_i     (reg_write_data),
    .read_data_o      (reg_read_data),
    .apply_i          (apply),
    .refresh_owed_i   (refresh_owed),
    .half_toggled_o   (half_toggled),
    .half_o           (half),
    .idle_enable_o    (idle_enable),
    .relock_o         (relock),
    .restart_o        (restart),
    .lead_o           (lead),
    .decisions_o      (decisions),
    .final_shift_o    (final_shift),
    .data_words_o     (data_words),
    .guard_limit_o    (guard_limit),
    .reset_limit_o    (reset_limit),
    .preamble_limit_o (preamble_limit),
    .data_limit_o     (data_limit),
    .dac_i            (dac),
    .trime_i          (trime),
    .trimo_i          (trimo),
    .dac_even_i       (dac_even),
    .dac_odd_i        (dac_odd),
    .calibrated_i     (calibrated),
    .busy_i           (cal_busy),
    .offset_flag_i    (offset_flag),
    .trim_saturated_i (trim_saturated),
    .locked_i         (locked),
    .slip_found_i     (slip_found),
    .error_words_i    (error_words),
    .error_bits_i     (error_bits),
    .checked_words_i  (checked_words),
    .timeouts_i       (timeouts)
  );

  hb_calibration u_calibration (
    .wclk             (wclk),
    .por              (por),
    .start_i          (cal_go),
    .idle_i           (idle),
    .decisions_i      (decisions),
    .final_shift_i    (final_shift),
    .de_i             (de),
    .dodd_i           (dodd),
    .dac_o            (dac),
    .trime_o          (trime),
    .trimo_o          (trimo),
    .dac_even_o       (dac_even),
    .dac_odd_o        (dac_odd),
    .pdrstreq_o       (cal_pdrstreq),
    .pdholdreq_o      (cal_pdholdreq),
    .busy_o           (cal_busy),
    .calibrated_o     (calibrated),
    .offset_flag_o    (offset_flag),
    .trim_saturated_o (trim_saturated)
  );

  hb_sequencer u_sequencer (
    .wclk             (wclk),
    .por              (por),
    .burst_start_i    (burst_start),
    .enable_i         (calibrated && !cal_busy),
    .busy_i           (cal_busy),
    .idle_enable_i    (idle_enable),
    .lead_i           (lead),
    .data_words_i     (data_words),
    .guard_limit_i    (guard_limit),
    .reset_limit_i    (reset_limit),
    .preamble_limit_i (preamble_limit),
    .data_limit_i     (data_limit),
    .half_toggled_i   (half_toggled),
    .preamble_miss_i  (preamble_miss),
    .pdrstreq_o       (seq_pdrstreq),
    .pdholdreq_o      (seq_pdholdreq),
    .idle_o           (idle),
    .kind_o           (kind),
    .first_data_o     (first_data),
    .quiet_o          (quiet),
    .free_o           (free),
    .refresh_owed_o   (refresh_owed),
    .timeouts_o       (timeouts)
  );

  hb_word_former u_word_former (
    .wclk            (wclk),
    .por             (por),
    .de_i            (de),
    .dodd_i          (dodd),
    .kind_i          (kind),
    .first_data_i    (first_data),
    .quiet_i         (quiet),
    .relock_i        (relock),
    .half_i          (half),
    .word_o          (word),
    .valid_o         (word_valid),
    .slip_o          (slip),
    .locked_o        (locked),
    .slip_found_o    (slip_found),
    .preamble_miss_o (preamble_miss)
  );

  hb_checker u_checker (
    .wclk            (wclk),
    .por             (por),
    .restart_i       (restart),
    .word_i          (word),
    .valid_i         (word_valid),
    .error_words_o   (error_words),
    .error_bits_o    (error_bits),
    .checked_words_o (checked_words)
  );

  // Calibration starts only on a quiet sequencer and refuses strobes, so each request is one flop or the other.
  assign pdrstreq  = cal_pdrstreq | seq_pdrstreq;
  assign pdholdreq = cal_pdholdreq | seq_pdholdreq;

endmodule
