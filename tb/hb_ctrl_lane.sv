// ---------------------------------------------------------------------------
// hb_ctrl_lane.sv  hb_ctrl inside the transistor lane's transient
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module hb_ctrl_lane #(
  parameter int DAC              = 128,
  parameter int TRIME            = 16,
  parameter int TRIMO            = 16,
  parameter int PRELUDE          = 0,
  parameter int HALF             = 0,
  parameter int STROBE1          = 2,
  parameter int STROBE2          = 10,
  parameter int REQUEST_DELAY_PS = 300
) (
  input  logic       wclk,
  input  logic       por,
  input  logic [7:0] de,
  input  logic [7:0] dodd,
  output logic       pdrstreq,
  output logic       pdholdreq,
  output logic       slip,
  output logic       idle,
  output logic       half,
  output logic [7:0] dac,
  output logic [4:0] trime,
  output logic [4:0] trimo
);

  logic        ctrl_pdrstreq, ctrl_pdholdreq, ctrl_slip, ctrl_idle, ctrl_half;
  logic [7:0]  ctrl_dac;
  logic [4:0]  ctrl_trime, ctrl_trimo;
  logic        burst_start, calibrated, word_valid;
  logic [15:0] word, read_data;

  hb_ctrl u_ctrl (
    .wclk           (wclk),
    .por            (por),
    .de             (de),
    .dodd           (dodd),
    .pdrstreq       (ctrl_pdrstreq),
    .pdholdreq      (ctrl_pdholdreq),
    .slip           (ctrl_slip),
    .idle           (ctrl_idle),
    .half           (ctrl_half),
    .dac            (ctrl_dac),
    .trime          (ctrl_trime),
    .trimo          (ctrl_trimo),
    .burst_start    (burst_start),
    .cal_start      (1'b0),
    .word           (word),
    .word_valid     (word_valid),
    .calibrated     (calibrated),
    .reg_write      (1'b0),
    .reg_address    (4'd0),
    .reg_write_data (16'd0),
    .reg_read_data  (read_data)
  );

  // clock-to-output of a placed flop
  assign #(REQUEST_DELAY_PS) pdrstreq  = ctrl_pdrstreq;
  assign #(REQUEST_DELAY_PS) pdholdreq = ctrl_pdholdreq;
  assign #(REQUEST_DELAY_PS) slip      = ctrl_slip;
  assign #(REQUEST_DELAY_PS) idle      = ctrl_idle;
  assign #(REQUEST_DELAY_PS) half      = ctrl_half;
  assign #(REQUEST_DELAY_PS) dac       = ctrl_dac;
  assign #(REQUEST_DELAY_PS) trime     = ctrl_trime;
  assign #(REQUEST_DELAY_PS) trimo     = ctrl_trimo;

  // ---- edge count and strobes ----------------------------------------------------------------

  // index of the coming WCLK edge, 0 being the first after POR falls
  int next_edge;

  always_ff @(posedge wclk or posedge por) begin
    if (por) begin
      next_edge <= 0;
    end else begin
      next_edge <= next_edge + 1;
    end
  end

  assign burst_start = (next_edge == STROBE1) || (next_edge == STROBE2);

  // ---- end of calibration ----------------------------------------------------------------------

  // A dark SAR on transistors costs too much, so the calibration is left in CalLoad with the model's codes. The
  // flops are forced and released at once, so they keep the value until their next clock edge.
  task automatic enter_cal_load();
    force u_ctrl.u_calibration.state_q     = u_ctrl.u_calibration.CalLoad;
    force u_ctrl.u_calibration.pdrstreq_q  = 1'b1;
    force u_ctrl.u_calibration.pdholdreq_q = 1'b0;
    #1;
    release u_ctrl.u_calibration.state_q;
    release u_ctrl.u_calibration.pdrstreq_q;
    release u_ctrl.u_calibration.pdholdreq_q;
  endtask

  // POR rises from an unknown level at the start of the run, so only a fall after a rise counts.
  logic por_seen = 1'b0;

  always @(posedge por) por_seen = 1'b1;

  always @(negedge por) begin
    if (por_seen) begin
      force u_ctrl.u_calibration.dac_q      = 8'(DAC);
      force u_ctrl.u_calibration.trime_q    = 5'(TRIME);
      force u_ctrl.u_calibration.trimo_q    = 5'(TRIMO);
      force u_ctrl.u_calibration.dac_even_q = 8'(DAC);
      force u_ctrl.u_calibration.dac_odd_q  = 8'(DAC);
      if (HALF != 0) begin
        force u_ctrl.u_registers.half_q = 1'b1;
      end
      enter_cal_load();
      release u_ctrl.u_calibration.dac_q;
      release u_ctrl.u_calibration.trime_q;
      release u_ctrl.u_calibration.trimo_q;
      release u_ctrl.u_calibration.dac_even_q;
      release u_ctrl.u_calibration.dac_odd_q;
      if (HALF != 0) begin
        release u_ctrl.u_registers.half_q;
      end
    end
  end

  // ---- edge log ----------------------------------------------------------------------------------

  integer      log_file;
  int          index;
  logic [7:0]  de_read, dodd_read;

  initial log_file = $fopen("ctrl.log", "w");

  // DE and DO as read at the edge, everything else as registered there. PRELUDE extra reset words re-load CalLoad
  // after the first edges, before the line is written.
  always @(posedge wclk) begin
    if (!por && por_seen) begin
      index     = next_edge;
      de_read   = de;
      dodd_read = dodd;
      if (index == STROBE1 && !calibrated) begin
        $fwrite(log_file, "error calibrated is low at the strobe edge %0d\n", index);
      end
      #1;
      if (index < PRELUDE) begin
        enter_cal_load();
      end
      $fwrite(log_file, {"edge %0d time %0t de %h dodd %h pdrstreq %b pdholdreq %b slip %b idle %b half %b ",
                         "dac %0d trime %0d trimo %0d calibrated %b word_valid %b word %h locked %b ",
                         "slip_found %0d timeouts %0d error_words %0d error_bits %0d checked_words %0d\n"},
              index, $time, de_read, dodd_read, ctrl_pdrstreq, ctrl_pdholdreq, ctrl_slip, ctrl_idle, ctrl_half,
              ctrl_dac, ctrl_trime, ctrl_trimo, calibrated, word_valid, word, u_ctrl.locked,
              u_ctrl.slip_found, u_ctrl.timeouts, u_ctrl.error_words, u_ctrl.error_bits, u_ctrl.checked_words);
      $fflush(log_file);
    end
  end

endmodule
