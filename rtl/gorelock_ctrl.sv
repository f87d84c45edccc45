// =============================================================================
// gorelock_ctrl.sv    control logic top of the gorelock PLL
// =============================================================================
`timescale 1ps/1ps

module gorelock_ctrl
    import gorelock_pkg::*;
(
    // analog core
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        early,
    output logic [2:0]  band,
    output logic [11:0] dac,
    output logic [3:0]  trim,
    output logic [4:0]  ratio,
    output logic        cp_en,
    output logic        stby,
    output logic        div_rst,
    output logic        out_en,

    // register bus
    input  logic [2:0]  address,
    input  logic [15:0] write_data,
    input  logic        write,
    output logic [15:0] read_data
);

    // -------------------------------------------------------------------------
    // Reset, asserted at once and released on a reference edge
    // -------------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // -------------------------------------------------------------------------
    // Sampler decision, captured on the falling reference edge
    // -------------------------------------------------------------------------
    // The sampler makes its next decision on the rising edge at which the
    // logic takes the present one, only 20.7 ps later at ff. The clock
    // insertion plus hold of its 65 users could exceed that and split the
    // accumulator's bits between two decisions. Half a period later the
    // decision has settled, so every user takes it from this flop, with the
    // same latency and a half-cycle path.
    logic decision;

    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            decision <= 1'b0;
        else
            decision <= early;
    end

    // -------------------------------------------------------------------------
    // Wires
    // -------------------------------------------------------------------------
    logic [3:0]            state;
    logic                  band_start, dac_start, trim_start, cancel;
    logic                  band_phase, dac_phase, gain_phase;
    logic                  acc_load, acc_wake, track;
    logic                  calibrating, calibrated, failed;

    logic                  count_start, count_busy, count_done;
    logic [COUNT_BITS-1:0] count;

    logic                  band_count_start, band_done, band_fail, band_dac_top;
    logic                  dac_count_start, dac_done, dac_fail;
    logic [11:0]           search_dac;
    logic                  trim_count_start, trim_done, trim_limit;
    logic [11:0]           trim_dac;
    logic [COUNT_BITS-1:0] gain;

    logic [11:0]           acc_dac;
    logic [2:0]            gear;
    logic                  rail, faster;
    logic                  lock_count_start, locked, loss;

    logic                  hold, wake, recalibrate, codes_valid;
    logic                  standby_request, ratio_write;

    // -------------------------------------------------------------------------
    // Registers and sequence
    // -------------------------------------------------------------------------
    register_block registers (
        .clk             (ref_clk),
        .rst_n           (reset_n),
        .address         (address),
        .write_data      (write_data),
        .write           (write),
        .read_data       (read_data),
        .locked          (locked),
        .band_fail       (failed),
        .trim_limit      (trim_limit),
        .loss            (loss),
        .codes_valid     (codes_valid),
        .calibrating     (calibrating),
        .stby            (stby),
        .band            (band),
        .trim            (trim),
        .dac             (dac),
        .gain            (gain),
        .state           (state),
        .gear            (gear),
        .ratio           (ratio),
        .standby_request (standby_request),
        .ratio_write     (ratio_write)
    );

    sequencer sequence_control (
        .clk          (ref_clk),
        .rst_n        (reset_n),
        .ratio_write  (ratio_write),
        .hold         (hold),
        .wake         (wake),
        .recalibrate  (recalibrate),
        .band_done    (band_done),
        .band_fail    (band_fail),
        .dac_done     (dac_done),
        .dac_fail     (dac_fail),
        .trim_done    (trim_done),
        .loss         (loss),
        .band_dac_top (band_dac_top),
        .search_dac   (search_dac),
        .trim_dac     (trim_dac),
        .acc_dac      (acc_dac),
        .dac          (dac),
        .state        (state),
        .band_start   (band_start),
        .dac_start    (dac_start),
        .trim_start   (trim_start),
        .cancel       (cancel),
        .acc_load     (acc_load),
        .acc_wake     (acc_wake),
        .band_phase   (band_phase),
        .dac_phase    (dac_phase),
        .gain_phase   (gain_phase),
        .track        (track),
        .div_rst      (div_rst),
        .cp_en        (cp_en),
        .calibrating  (calibrating),
        .calibrated   (calibrated),
        .failed       (failed)
    );

    standby_control standby (
        .clk         (ref_clk),
        .rst_n       (reset_n),
        .request     (standby_request),
        .calibrating (calibrating),
        .calibrated  (calibrated),
        .ratio_write (ratio_write),
        .hold        (hold),
        .stby        (stby),
        .wake        (wake),
        .recalibrate (recalibrate),
        .codes_valid (codes_valid)
    );

    // -------------------------------------------------------------------------
    // Feedback count and calibration
    // -------------------------------------------------------------------------
    assign count_start = band_count_start | dac_count_start | trim_count_start | lock_count_start;

    feedback_counter counter (
        .clk         (ref_clk),
        .rst_n       (reset_n),
        .fb          (fb),
        .start       (count_start),
        .long_window (gain_phase),
        .cancel      (cancel),
        .busy        (count_busy),
        .done        (count_done),
        .count       (count)
    );

    band_search bands (
        .clk         (ref_clk),
        .rst_n       (reset_n),
        .start       (band_start),
        .abort       (!band_phase),
        .count_done  (count_done),
        .count       (count),
        .count_start (band_count_start),
        .band        (band),
        .dac_top     (band_dac_top),
        .done        (band_done),
        .fail        (band_fail)
    );

    dac_search codes (
        .clk         (ref_clk),
        .rst_n       (reset_n),
        .start       (dac_start),
        .abort       (!dac_phase),
        .count_done  (count_done),
        .count       (count),
        .count_start (dac_count_start),
        .dac         (search_dac),
        .done        (dac_done),
        .fail        (dac_fail)
    );

    pump_trim gain_trim (
        .clk         (ref_clk),
        .rst_n       (reset_n),
        .start       (trim_start),
        .abort       (!gain_phase),
        .lock_code   (search_dac),
        .count_done  (count_done),
        .count       (count),
        .count_start (trim_count_start),
        .dac         (trim_dac),
        .gain        (gain),
        .trim        (trim),
        .trim_limit  (trim_limit),
        .done        (trim_done)
    );

    // -------------------------------------------------------------------------
    // Integral path and lock
    // -------------------------------------------------------------------------
    accumulator #(
        .WIDTH       (ACC_WIDTH),
        .FRACTION    (ACC_FRACTION),
        .LAST_GEAR   (LAST_GEAR),
        .DWELL       (DWELL),
        .RETURN_GEAR (RETURN_GEAR)
    ) integral (
        .clk        (ref_clk),
        .rst_n      (reset_n),
        .early      (decision),
        .run        (track),
        .ladder     (track),
        .load       (acc_load),
        .preset     (acc_wake ? acc_dac : search_dac),
        .start_gear (acc_wake ? 3'(WAKE_GEAR) : 3'd0),
        .faster     (faster),
        .dac        (acc_dac),
        .gear       (gear),
        .rail       (rail)
    );

    lock_detect lock (
        .clk         (ref_clk),
        .rst_n       (reset_n),
        .enable      (track),
        .early       (decision),
        .gear        (gear),
        .rail        (rail),
        .count_busy  (count_busy),
        .count_done  (count_done),
        .count       (count),
        .count_start (lock_count_start),
        .locked      (locked),
        .faster      (faster),
        .loss        (loss)
    );

    output_gate gate (
        .clk    (ref_clk),
        .rst_n  (reset_n),
        .locked (locked),
        .close  (hold | ratio_write | loss),
        .out_en (out_en)
    );

endmodule
