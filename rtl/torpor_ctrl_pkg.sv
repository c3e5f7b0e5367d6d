// -----------------------------------------------------------------------------
// torpor_ctrl_pkg.sv    register map and sequencer constants
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

package torpor_ctrl_pkg;

  // ---------------------------------------------------------------------------
  // Register addresses
  // ---------------------------------------------------------------------------

  localparam logic [3:0] ADDR_CONTROL    = 4'h0;
  localparam logic [3:0] ADDR_OVERRIDE   = 4'h1;
  localparam logic [3:0] ADDR_STATUS     = 4'h2;
  localparam logic [3:0] ADDR_BAND       = 4'h3;
  localparam logic [3:0] ADDR_COUNT_LOW  = 4'h4;
  localparam logic [3:0] ADDR_COUNT_HIGH = 4'h5;

  // control register bits
  localparam int CONTROL_ENABLE      = 0;
  localparam int CONTROL_OVERRIDE    = 1;
  localparam int CONTROL_RECALIBRATE = 2;
  localparam int CONTROL_AUTO_RECAL  = 3;

  // status register bits
  localparam int STATUS_LOCK     = 0;
  localparam int STATUS_CAL_FAIL = 1;
  localparam int STATUS_REF_LOST = 2;

  // ---------------------------------------------------------------------------
  // Sequencer states, as read back in the status register
  // ---------------------------------------------------------------------------

  typedef enum logic [3:0] {
    STATE_OFF     = 4'd0,
    STATE_START   = 4'd1,
    STATE_SEARCH  = 4'd2,
    STATE_FAILED  = 4'd3,
    STATE_RELEASE = 4'd4,
    STATE_ACQUIRE = 4'd5,
    STATE_LOCKED  = 4'd6,
    STATE_STANDBY = 4'd7,
    STATE_WAKE    = 4'd8,
    STATE_PRESET  = 4'd9
  } state_t;

  // ---------------------------------------------------------------------------
  // Counts and waits, in reference cycles unless named otherwise
  // ---------------------------------------------------------------------------

  localparam int COUNT_TARGET   = 256;   // both div4 edges over the window
  localparam int COUNT_WINDOW   = 32;
  localparam int COUNT_TIMEOUT  = 48;
  localparam int SETTLE_CYCLES  = 8;
  localparam int CAL_LIMIT      = 32;
  localparam int WAKE_LIMIT     = 7;
  localparam int START_CYCLES   = 64;
  localparam int PRESET_CYCLES  = 32;
  localparam int KICK_CYCLES    = 24;  // bias filters charge through their bypasses
  localparam int LOCK_CYCLES    = 16;
  localparam int UNLOCK_CYCLES  = 4;
  localparam int ACQUIRE_LIMIT  = 256;
  localparam int HOLDOFF_CYCLES = 512;   // in FAILED before auto-recalibration
  localparam int WATCHDOG_DIV4  = 8;
  localparam int STILL_CYCLES   = 8;
  localparam int GAP_MIN_COUNT  = 128;   // div4 too slow below this to see every toggle

endpackage
