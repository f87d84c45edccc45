// =============================================================================
// model_package.sv    logic constants for the model tests
// =============================================================================
// The constants of the loop design point in the form of the logic package,
// for the model's tests.
// GAIN_TARGET is the value of rtl/gorelock_pkg.sv.
package gorelock_pkg;
    localparam int ACC_WIDTH    = 18;
    localparam int ACC_FRACTION = 6;
    localparam int LAST_GEAR    = 4;
    localparam int DWELL        = 16;
    localparam int COUNT_WINDOW = 256;
    localparam int GAIN_WINDOW  = 512;
    localparam int GAIN_DELTA   = 1024;
    localparam int TRIM_BASE    = 8;
    localparam int GAIN_TARGET  = 667;
    localparam int LOSS_RUN     = 32;
    localparam int LOSS_HOLDOFF = 64;
endpackage
