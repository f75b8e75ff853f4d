// Register map package
// Generated from rtl/es_regs.map by tools/es_regmap (make regs); do not edit.

`timescale 1ns / 1ps

// Every field is exported, so most of them go unused in any one module
/* verilator lint_off UNUSEDPARAM */
package es_regs_pkg;

    // CTRL
    localparam logic [7:0] CTRL_OFFSET = 8'h00;
    localparam logic [31:0] CTRL_RESET = 32'h00000000;
    localparam logic [31:0] CTRL_WRITE_MASK = 32'h00000007;
    localparam int CTRL_START_LSB = 0;
    localparam int CTRL_START_WIDTH = 1;
    localparam int CTRL_AUTO_RELOCK_LSB = 1;
    localparam int CTRL_AUTO_RELOCK_WIDTH = 1;
    localparam int CTRL_SSC_EN_LSB = 2;
    localparam int CTRL_SSC_EN_WIDTH = 1;

    // NINT
    localparam logic [7:0] NINT_OFFSET = 8'h04;
    localparam logic [31:0] NINT_RESET = 32'h00000014;
    localparam logic [31:0] NINT_WRITE_MASK = 32'h0000001F;
    localparam int NINT_NINT_LSB = 0;
    localparam int NINT_NINT_WIDTH = 5;

    // NFRAC
    localparam logic [7:0] NFRAC_OFFSET = 8'h08;
    localparam logic [31:0] NFRAC_RESET = 32'h00000000;
    localparam logic [31:0] NFRAC_WRITE_MASK = 32'h00FFFFFF;
    localparam int NFRAC_NFRAC_LSB = 0;
    localparam int NFRAC_NFRAC_WIDTH = 24;

    // SSC_STEP
    localparam logic [7:0] SSC_STEP_OFFSET = 8'h0C;
    localparam logic [31:0] SSC_STEP_RESET = 32'h00000000;
    localparam logic [31:0] SSC_STEP_WRITE_MASK = 32'h0000FFFF;
    localparam int SSC_STEP_STEP_LSB = 0;
    localparam int SSC_STEP_STEP_WIDTH = 16;

    // CAL
    localparam logic [7:0] CAL_OFFSET = 8'h10;
    localparam logic [31:0] CAL_RESET = 32'h00000174;
    localparam logic [31:0] CAL_WRITE_MASK = 32'h000003FF;
    localparam int CAL_G_LSB = 0;
    localparam int CAL_G_WIDTH = 10;

    // STATUS
    localparam logic [7:0] STATUS_OFFSET = 8'h14;
    localparam logic [31:0] STATUS_RESET = 32'h00008000;
    localparam logic [31:0] STATUS_WRITE_MASK = 32'h00000020;
    localparam int STATUS_STATE_LSB = 0;
    localparam int STATUS_STATE_WIDTH = 4;
    localparam int STATUS_LOCK_LSB = 4;
    localparam int STATUS_LOCK_WIDTH = 1;
    localparam int STATUS_LOL_LSB = 5;
    localparam int STATUS_LOL_WIDTH = 1;
    localparam int STATUS_REF_LOST_LSB = 6;
    localparam int STATUS_REF_LOST_WIDTH = 1;
    localparam int STATUS_OSC_STOPPED_LSB = 7;
    localparam int STATUS_OSC_STOPPED_WIDTH = 1;
    localparam int STATUS_CAL_RANGE_LSB = 8;
    localparam int STATUS_CAL_RANGE_WIDTH = 1;
    localparam int STATUS_CAL_LOCK_LSB = 9;
    localparam int STATUS_CAL_LOCK_WIDTH = 1;
    localparam int STATUS_HOLDOVER_LSB = 10;
    localparam int STATUS_HOLDOVER_WIDTH = 1;
    localparam int STATUS_APPLY_BUSY_LSB = 11;
    localparam int STATUS_APPLY_BUSY_WIDTH = 1;
    localparam int STATUS_BAND_LSB = 12;
    localparam int STATUS_BAND_WIDTH = 4;
    localparam int STATUS_TRIM_LSB = 16;
    localparam int STATUS_TRIM_WIDTH = 3;

    // COUNT
    localparam logic [7:0] COUNT_OFFSET = 8'h18;
    localparam logic [31:0] COUNT_RESET = 32'h00000000;
    localparam logic [31:0] COUNT_WRITE_MASK = 32'h00000000;
    localparam int COUNT_C_LO_LSB = 0;
    localparam int COUNT_C_LO_WIDTH = 11;
    localparam int COUNT_C_HI_LSB = 11;
    localparam int COUNT_C_HI_WIDTH = 11;
    localparam int COUNT_SEARCH_LSB = 22;
    localparam int COUNT_SEARCH_WIDTH = 10;

    // Sequencer states
    typedef enum logic [3:0] {
        STATE_RESET = 4'd0,
        STATE_BIAS = 4'd1,
        STATE_SEARCH = 4'd2,
        STATE_GAIN = 4'd3,
        STATE_CHECK = 4'd4,
        STATE_CLOSE = 4'd5,
        STATE_WAIT_LOCK = 4'd6,
        STATE_LOCKED = 4'd7,
        STATE_HOLDOVER = 4'd8,
        STATE_ERROR = 4'd9
    } state_t;

    // Fixed numbers
    localparam int BIAS_CYCLES = 64;
    localparam int SETTLE_CYCLES = 32;
    localparam int SEARCH_WINDOW = 256;
    localparam int GAIN_WINDOW = 512;
    localparam int GAIN_MODULUS = 8;
    localparam int LOCK_TIMEOUT = 1000;
    localparam int LOCK_WINDOW = 32;
    localparam int LOCK_WINDOWS = 8;
    localparam int REF_RETURN = 64;
    localparam int TRIANGLE_HALF = 4096;
    localparam int G_FRACTION_BITS = 2;
    localparam int NFRAC_BITS = 24;

endpackage
/* verilator lint_on UNUSEDPARAM */
