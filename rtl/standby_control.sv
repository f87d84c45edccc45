// =============================================================================
// standby_control.sv    standby entry, wake and held-code validity
// =============================================================================
`timescale 1ps/1ps

module standby_control
    import gorelock_pkg::*;
(
    input  logic clk,
    input  logic rst_n,
    input  logic request,
    input  logic calibrating,
    input  logic calibrated,
    input  logic ratio_write,
    output logic hold,
    output logic stby,
    output logic wake,
    output logic recalibrate,
    output logic codes_valid
);

    localparam logic [2:0] CLOSING_CYCLES = 3'(GATE_CLOSE);
    localparam logic [2:0] WAKING_CYCLES  = 3'(WAKE_SETTLE);

    typedef enum logic [1:0] {
        AWAKE,
        CLOSING,
        ASLEEP,
        WAKING
    } state_t;

    state_t     state;
    logic [2:0] timer;

    // -------------------------------------------------------------------------
    // Held codes
    // -------------------------------------------------------------------------
    // Codes are valid from the end of a calibration until the next one
    // starts or a ratio is written, so a standby that interrupts calibration
    // or a ratio written in standby sends the wake through calibration.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            codes_valid <= 1'b0;
        else if (calibrating || ratio_write)
            codes_valid <= 1'b0;
        else if (calibrated)
            codes_valid <= 1'b1;
    end

    // -------------------------------------------------------------------------
    // Entry and wake
    // -------------------------------------------------------------------------
    // The output gate closes GATE_CLOSE cycles before the ring stops, because
    // the gate is retimed on the ring itself and needs its edges to close.
    // On wake the ring runs WAKE_SETTLE cycles before the divider is released.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= AWAKE;
            timer       <= '0;
            hold        <= 1'b0;
            stby        <= 1'b0;
            wake        <= 1'b0;
            recalibrate <= 1'b0;
        end else begin
            wake        <= 1'b0;
            recalibrate <= 1'b0;

            case (state)
                AWAKE: begin
                    if (request) begin
                        hold  <= 1'b1;
                        timer <= CLOSING_CYCLES;
                        state <= CLOSING;
                    end
                end

                CLOSING: begin
                    if (timer == '0) begin
                        stby  <= 1'b1;
                        state <= ASLEEP;
                    end else begin
                        timer <= timer - 3'd1;
                    end
                end

                ASLEEP: begin
                    if (!request) begin
                        stby  <= 1'b0;
                        timer <= WAKING_CYCLES;
                        state <= WAKING;
                    end
                end

                WAKING: begin
                    // A ratio write on this edge clears codes_valid only at
                    // the edge itself, so it must send the wake through
                    // calibration here, or the loop wakes with the old codes.
                    if (timer == '0) begin
                        hold        <= 1'b0;
                        wake        <= codes_valid && !ratio_write;
                        recalibrate <= !codes_valid || ratio_write;
                        state       <= AWAKE;
                    end else begin
                        timer <= timer - 3'd1;
                    end
                end
            endcase
        end
    end

endmodule
