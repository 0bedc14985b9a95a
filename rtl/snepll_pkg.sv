// ------------------------------------------------------------------------------
// snepll_pkg.sv    control logic constants and sequencer states
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

package snepll_pkg;

    // ---------------------------------------------------------------------------
    // Register map
    // ---------------------------------------------------------------------------

    localparam logic [3:0] ADDR_CTRL      = 4'h0;
    localparam logic [3:0] ADDR_DIV       = 4'h1;
    localparam logic [3:0] ADDR_BAND      = 4'h2;
    localparam logic [3:0] ADDR_TRIM      = 4'h3;
    localparam logic [3:0] ADDR_STATUS    = 4'h4;
    localparam logic [3:0] ADDR_THRESHOLD = 4'h5;
    localparam logic [3:0] ADDR_STATE     = 4'h6;

    // ---------------------------------------------------------------------------
    // Reset values
    // ---------------------------------------------------------------------------

    localparam logic [4:0] N_MIN           = 5'd16;
    localparam logic [4:0] N_MAX           = 5'd22;
    localparam logic [4:0] N_RESET         = 5'd20;
    localparam logic [2:0] BAND_RESET      = 3'd3;
    localparam logic [4:0] TRIM_RESET      = 5'd16;
    localparam logic [7:0] THRESHOLD_RESET = 8'd9;      // 7% of a 128-cycle count

    // ---------------------------------------------------------------------------
    // Sequence timing in reference cycles
    // ---------------------------------------------------------------------------

    localparam int LOCK_IN         = 32;
    localparam int LOCK_OUT        = 4;
    localparam int BIAS_CYCLES     = 64;
    localparam int PRESET_CYCLES   = 64;
    localparam int BAND_SETTLE     = 16;
    localparam int SEARCH_COUNT    = 32;
    localparam int NEIGHBOUR_COUNT = 128;
    localparam int RELEASE_CYCLES  = 16;
    localparam int COARSE_TIMEOUT  = 512;
    localparam int FINE_TIMEOUT    = 192;
    localparam int TRIM_SETTLE     = 32;
    localparam int WATCHDOG_EDGES  = 3;
    localparam int COUNT_SETTLE    = 8;
    localparam int RETRY_HOLDOFF   = 1024;
    localparam int RETRY_LIMIT     = 3;
    localparam int LOSS_CLEAR      = 4096;
    localparam int STALL_CYCLES    = 32;

    // A duty detector decision (30 fF filter capacitors) settles to 0.1% of
    // duty in 14, 21 and 8 reference cycles at tt, ss and ff, so TRIM_SETTLE
    // leaves half as much again. The ten decisions then take 330 cycles from
    // the closing of the loop.

    // ---------------------------------------------------------------------------
    // Sequencer states, as STATE reads them
    // ---------------------------------------------------------------------------

    typedef enum logic [3:0] {
        S_OFF, S_BIAS, S_PRESET, S_SEARCH, S_NEIGHBOUR, S_RELEASE, S_COARSE, S_FINE, S_LOCKED, S_FAIL,
        S_RETRY
    } state_t;

endpackage
