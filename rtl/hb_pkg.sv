// ---------------------------------------------------------------------------
// hb_pkg.sv  shared types and constants of hb_ctrl
// ---------------------------------------------------------------------------
package hb_pkg;

  typedef enum logic [1:0] {
    WordIdle     = 2'd0,
    WordGuard    = 2'd1,
    WordPreamble = 2'd2,
    WordData     = 2'd3
  } word_kind_e;

  // register addresses
  localparam logic [3:0] RegControl     = 4'd0;
  localparam logic [3:0] RegLead        = 4'd1;
  localparam logic [3:0] RegDecisions   = 4'd2;
  localparam logic [3:0] RegFinalShift  = 4'd3;
  localparam logic [3:0] RegDataWords   = 4'd4;
  localparam logic [3:0] RegGuardLimit  = 4'd5;
  localparam logic [3:0] RegResetLimit  = 4'd6;
  localparam logic [3:0] RegPreLimit    = 4'd7;
  localparam logic [3:0] RegDataLimit   = 4'd8;
  localparam logic [3:0] RegCodes       = 4'd9;
  localparam logic [3:0] RegTrims       = 4'd10;
  localparam logic [3:0] RegStatus      = 4'd11;
  localparam logic [3:0] RegErrorWords  = 4'd12;
  localparam logic [3:0] RegErrorBits   = 4'd13;
  localparam logic [3:0] RegSarCodes    = 4'd14;
  localparam logic [3:0] RegCounts      = 4'd15;

  // 1100 preamble then the first 16 PRBS7 bits, bit 0 sent first
  localparam logic [15:0] PreambleWord   = 16'h3333;
  localparam logic [31:0] LockPattern    = {16'h207F, PreambleWord};
  localparam logic [4:0]  PreambleErrors = 5'd1;

  // bits on the pad's word grid from the end of a pad bit to the WCLK edge that first reads it on DE and DO, at
  // 10 and at 5 Gb/s
  localparam int unsigned ReadLatency     = 12;
  localparam int unsigned ReadLatencyHalf = 11;

  // shortest strobe-to-guard lead in words
  localparam logic [3:0]  LeadIdle       = 4'd4;
  localparam logic [3:0]  LeadRefresh    = 4'd5;

endpackage
