// =============================================================================
// gorelock_pkg.sv    control logic constants
// =============================================================================
`timescale 1ps/1ps

package gorelock_pkg;

    // -------------------------------------------------------------------------
    // Integral path
    // -------------------------------------------------------------------------
    localparam int ACC_WIDTH       = 18;
    localparam int ACC_FRACTION    = 6;
    localparam int LAST_GEAR       = 4;
    localparam int DWELL           = 16;
    // The return gear steps 4 LSB a cycle. A 0.2 % ring step at ss needs
    // 32 LSB, which the 1 LSB gear could not absorb within LOSS_RUN.
    localparam int RETURN_GEAR     = 1;
    localparam int WAKE_GEAR       = 2;

    // -------------------------------------------------------------------------
    // Counting and calibration
    // -------------------------------------------------------------------------
    localparam int COUNT_WINDOW    = 256;
    localparam int GAIN_WINDOW     = 512;
    localparam int GAIN_DELTA      = 1024;
    localparam int COUNT_BITS      = 14;
    localparam int DAC_SEARCH_BITS = 8;
    localparam int CODE_SETTLE     = 8;

    // -------------------------------------------------------------------------
    // Pump trim
    // -------------------------------------------------------------------------
    // GAIN_TARGET puts fc on 11 MHz at tt, trim 8 at ratio 10: the mean over
    // ratios 10 and 20 of (8 + trim) x D at the trim that gives 11 MHz in
    // the tt record (tests/cases/model_tt.json, gain_target_here).
    localparam int TRIM_BASE       = 8;
    localparam int TRIM_RESET      = 8;
    localparam int GAIN_TARGET     = 667;

    // -------------------------------------------------------------------------
    // Lock and loss of lock
    // -------------------------------------------------------------------------
    localparam int LOSS_RUN        = 32;
    localparam int LOSS_HOLDOFF    = 64;

    // -------------------------------------------------------------------------
    // Sequence timing (reference cycles)
    // -------------------------------------------------------------------------
    // The DAC's source filter sets the wait after power-up: the ring current
    // is within 100 ppm 80 us after the supply at tt and 100 us at ss. The
    // sequencer's timer holds at most 65535.
    localparam int BIAS_SETTLE     = 36000;
    localparam int DIVIDER_RESET   = 2;
    localparam int GATE_CLOSE      = 2;
    localparam int WAKE_SETTLE     = 4;

    // -------------------------------------------------------------------------
    // Ratio register
    // -------------------------------------------------------------------------
    localparam int RATIO_MIN       = 10;
    localparam int RATIO_MAX       = 20;
    localparam int RATIO_RESET     = 10;

endpackage
