// =============================================================================
// sequencer.sv    start-up, calibration and closed-loop sequence
// =============================================================================
`timescale 1ps/1ps

module sequencer
    import gorelock_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ratio_write,
    input  logic        hold,
    input  logic        wake,
    input  logic        recalibrate,
    input  logic        band_done,
    input  logic        band_fail,
    input  logic        dac_done,
    input  logic        dac_fail,
    input  logic        trim_done,
    input  logic        loss,
    input  logic        band_dac_top,
    input  logic [11:0] search_dac,
    input  logic [11:0] trim_dac,
    input  logic [11:0] acc_dac,
    output logic [11:0] dac,
    output logic [3:0]  state,
    output logic        band_start,
    output logic        dac_start,
    output logic        trim_start,
    output logic        cancel,
    output logic        acc_load,
    output logic        acc_wake,
    output logic        band_phase,
    output logic        dac_phase,
    output logic        gain_phase,
    output logic        track,
    output logic        div_rst,
    output logic        cp_en,
    output logic        calibrating,
    output logic        calibrated,
    output logic        failed
);

    // -------------------------------------------------------------------------
    // States and code sources
    // -------------------------------------------------------------------------
    localparam logic [3:0] BIAS    = 4'd0;
    localparam logic [3:0] RESTART = 4'd1;
    localparam logic [3:0] BAND    = 4'd2;
    localparam logic [3:0] DAC     = 4'd3;
    localparam logic [3:0] GAIN    = 4'd4;
    localparam logic [3:0] CLOSE   = 4'd5;
    localparam logic [3:0] TRACK   = 4'd6;
    localparam logic [3:0] FAIL    = 4'd7;
    localparam logic [3:0] HOLD    = 4'd8;
    localparam logic [3:0] WAKE    = 4'd9;

    localparam logic [1:0] FROM_ACCUMULATOR = 2'd0;
    localparam logic [1:0] FROM_BAND_SEARCH = 2'd1;
    localparam logic [1:0] FROM_DAC_SEARCH  = 2'd2;
    localparam logic [1:0] FROM_PUMP_TRIM   = 2'd3;

    // The timer holds a bias wait of up to 65535 cycles (262 us).
    localparam logic [15:0] BIAS_CYCLES    = 16'(BIAS_SETTLE);
    localparam logic [15:0] DIVIDER_CYCLES = 16'(DIVIDER_RESET);

    logic [15:0] timer;
    logic [1:0]  code_select;

    // -------------------------------------------------------------------------
    // Search starts
    // -------------------------------------------------------------------------
    // The starts are decoded from the transitions, so that each search
    // loads its first code on the same edge as the state and the DAC pins
    // never show the previous source's code for a cycle.
    logic leaving;

    assign leaving     = hold || ratio_write;
    assign band_start  = (state == BIAS || state == RESTART) && timer == '0 && !leaving;
    assign dac_start   = state == BAND && band_done && !band_fail && !leaving;
    assign trim_start  = state == DAC && dac_done && !dac_fail && !leaving;

    // -------------------------------------------------------------------------
    // Levels decoded from the state
    // -------------------------------------------------------------------------
    assign band_phase  = state == BAND;
    assign dac_phase   = state == DAC;
    assign gain_phase  = state == GAIN;
    assign track       = state == TRACK;
    assign failed      = state == FAIL;
    assign calibrating = state == BIAS || state == RESTART || state == BAND || state == DAC
                         || state == GAIN || state == FAIL;

    // -------------------------------------------------------------------------
    // DAC code to the core
    // -------------------------------------------------------------------------
    // The source changes only on a transition, and never on entry to HOLD,
    // so standby keeps the code that was last driven.
    always_comb begin
        case (code_select)
            FROM_BAND_SEARCH: dac = band_dac_top ? 12'hFFF : 12'h000;
            FROM_DAC_SEARCH:  dac = search_dac;
            FROM_PUMP_TRIM:   dac = trim_dac;
            default:          dac = acc_dac;
        endcase
    end

    // -------------------------------------------------------------------------
    // Transitions
    // -------------------------------------------------------------------------
    // Standby wins over everything. A ratio write restarts calibration from
    // any other state, and in the cycle that leaves standby it wins over a
    // wake with the old codes. In BIAS the wait runs on, because software
    // writes the ratio just after reset and must not cut it short.
    logic [3:0]  next_state;
    logic [15:0] next_timer;
    logic [1:0]  next_select;
    logic        next_cancel, next_load, next_wake, next_calibrated;

    always_comb begin
        next_state      = state;
        next_timer      = timer;
        next_select     = code_select;
        next_cancel     = 1'b0;
        next_load       = 1'b0;
        next_wake       = acc_wake;
        next_calibrated = 1'b0;

        if (hold) begin
            if (state != HOLD) begin
                next_state  = HOLD;
                next_cancel = 1'b1;
            end
        end else if (ratio_write && state == BIAS) begin
            // a write on the last edge of the wait adds DIVIDER_RESET cycles
            next_timer = timer == '0 ? DIVIDER_CYCLES : timer - 16'd1;
        end else if (ratio_write || (state == HOLD && recalibrate)) begin
            next_state  = state == HOLD ? BIAS : RESTART;
            next_timer  = state == HOLD ? BIAS_CYCLES : DIVIDER_CYCLES;
            next_cancel = 1'b1;
        end else begin
            case (state)
                BIAS, RESTART: begin
                    if (timer == '0) begin
                        next_state  = BAND;
                        next_select = FROM_BAND_SEARCH;
                        next_cancel = 1'b1;
                    end else begin
                        next_timer = timer - 16'd1;
                    end
                end

                BAND: begin
                    if (band_done) begin
                        next_state  = band_fail ? FAIL : DAC;
                        next_select = FROM_DAC_SEARCH;
                        next_cancel = 1'b1;
                    end
                end

                DAC: begin
                    if (dac_done) begin
                        next_state  = dac_fail ? FAIL : GAIN;
                        next_select = dac_fail ? FROM_DAC_SEARCH : FROM_PUMP_TRIM;
                        next_cancel = 1'b1;
                    end
                end

                // the accumulator takes the searched code at the first edge of CLOSE
                GAIN: begin
                    if (trim_done) begin
                        next_state      = CLOSE;
                        next_timer      = DIVIDER_CYCLES;
                        next_select     = FROM_DAC_SEARCH;
                        next_load       = 1'b1;
                        next_wake       = 1'b0;
                        next_calibrated = 1'b1;
                        next_cancel     = 1'b1;
                    end
                end

                CLOSE: begin
                    if (timer == '0) begin
                        next_state  = TRACK;
                        next_select = FROM_ACCUMULATOR;
                        next_cancel = 1'b1;
                    end else begin
                        next_timer = timer - 16'd1;
                    end
                end

                // FAIL holds the loop open until a ratio write or standby
                FAIL: ;

                TRACK: begin
                    if (loss) begin
                        next_state  = RESTART;
                        next_timer  = DIVIDER_CYCLES;
                        next_cancel = 1'b1;
                    end
                end

                HOLD: begin
                    if (wake) begin
                        next_state  = WAKE;
                        next_select = FROM_ACCUMULATOR;
                        next_load   = 1'b1;
                        next_wake   = 1'b1;
                    end
                end

                // divider released at the edge that entered WAKE, loop closed at the next
                WAKE: begin
                    next_state  = TRACK;
                    next_cancel = 1'b1;
                end

                default: begin
                    next_state = RESTART;
                    next_timer = DIVIDER_CYCLES;
                end
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // State and core controls
    // -------------------------------------------------------------------------
    // div_rst and cp_en are flops decoded from the next state, because a
    // decode of the state bits can glitch while they switch (WAKE to TRACK
    // passes RESTART's code). CLOSE releases the divider on its last edge,
    // one cycle before TRACK enables the pump, so that the first feedback
    // edge comes before the pump can run on the reference edge alone.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= BIAS;
            timer       <= BIAS_CYCLES;
            code_select <= FROM_ACCUMULATOR;
            cancel      <= 1'b0;
            acc_load    <= 1'b0;
            acc_wake    <= 1'b0;
            calibrated  <= 1'b0;
            div_rst     <= 1'b1;
            cp_en       <= 1'b0;
        end else begin
            state       <= next_state;
            timer       <= next_timer;
            code_select <= next_select;
            cancel      <= next_cancel;
            acc_load    <= next_load;
            acc_wake    <= next_wake;
            calibrated  <= next_calibrated;
            div_rst     <= next_state == BIAS || next_state == RESTART || next_state == HOLD
                           || (next_state == CLOSE && next_timer != '0);
            cp_en       <= next_state == TRACK;
        end
    end

endmodule
