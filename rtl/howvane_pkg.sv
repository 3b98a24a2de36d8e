// Register addresses and reset defaults of the Howvane calibration logic.
package howvane_pkg;

  // REGISTER MAP
  localparam logic [3:0] ADDR_STATUS         = 4'h0;
  localparam logic [3:0] ADDR_CODES          = 4'h1;
  localparam logic [3:0] ADDR_COUNT_LOW      = 4'h2;
  localparam logic [3:0] ADDR_COUNT_HIGH     = 4'h3;
  localparam logic [3:0] ADDR_BIAS_CYCLES    = 4'h4;
  localparam logic [3:0] ADDR_SETTLE_CYCLES  = 4'h5;
  localparam logic [3:0] ADDR_TRIM_WINDOW    = 4'h6;
  localparam logic [3:0] ADDR_TRIM_TARGET    = 4'h7;
  localparam logic [3:0] ADDR_ILFD_OFFSET    = 4'h8;
  localparam logic [3:0] ADDR_BAND_WINDOW    = 4'h9;
  localparam logic [3:0] ADDR_BAND_TARGET_LO = 4'hA;
  localparam logic [3:0] ADDR_BAND_TARGET_HI = 4'hB;
  localparam logic [3:0] ADDR_THRESHOLDS     = 4'hC;
  localparam logic [3:0] ADDR_RETRY          = 4'hD;
  localparam logic [3:0] ADDR_TIMEOUT_LO     = 4'hE;
  localparam logic [3:0] ADDR_TIMEOUT_HI     = 4'hF;

  // DEFAULTS
  localparam logic [7:0]  DEFAULT_BIAS_CYCLES   = 8'd16;   // logic cycles
  localparam logic [7:0]  DEFAULT_SETTLE_CYCLES = 8'd4;
  localparam logic [7:0]  DEFAULT_TRIM_WINDOW   = 8'd16;
  localparam logic [7:0]  DEFAULT_TRIM_TARGET   = 8'd128;  // div8 edges
  // The divider is pulled harder from above its free-running frequency than from below, so the trim
  // aims one edge low to centre the locking range on 4.8 GHz at every corner.
  localparam logic [7:0]  DEFAULT_ILFD_OFFSET   = 8'hFF;   // signed, div8 edges
  localparam logic [7:0]  DEFAULT_BAND_WINDOW   = 8'd32;
  localparam logic [11:0] DEFAULT_BAND_TARGET   = 12'd256;
  localparam logic [3:0]  DEFAULT_LOCK_TOLERANCE = 4'd2;
  localparam logic [3:0]  DEFAULT_LOL_TOLERANCE  = 4'd4;
  localparam logic [3:0]  DEFAULT_MOVE_MIN      = 4'd2;
  localparam logic [3:0]  DEFAULT_PRESET_WAIT   = 4'd5;    // 16 logic cycles each, 1.07 us
  localparam logic [11:0] DEFAULT_TIMEOUT       = 12'd300;  // 4 us at 75 MHz

  // COUNTER
  localparam int EDGE_COUNT_BITS = 12;
  localparam int COUNT_BITS      = 13;
  localparam int DONE_WAIT       = 4;

endpackage
