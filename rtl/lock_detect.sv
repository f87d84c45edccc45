// =============================================================================
// lock_detect.sv    lock and loss-of-lock detection
// =============================================================================
`timescale 1ps/1ps

module lock_detect
    import gorelock_pkg::*;
(
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  enable,
    input  logic                  early,
    input  logic [2:0]            gear,
    input  logic                  rail,
    input  logic                  count_busy,
    input  logic                  count_done,
    input  logic [COUNT_BITS-1:0] count,
    output logic                  count_start,
    output logic                  locked,
    output logic                  faster,
    output logic                  loss
);

    localparam logic [2:0]            FINAL   = 3'(LAST_GEAR);
    localparam logic [6:0]            HOLDOFF = 7'(LOSS_HOLDOFF);
    localparam logic [5:0]            RUN     = 6'(LOSS_RUN);
    localparam logic [COUNT_BITS-1:0] TARGET  = COUNT_BITS'(COUNT_WINDOW);

    logic       enabled;
    logic [2:0] last_gear;
    logic [6:0] holdoff;
    logic       last_early;
    logic       primed;
    logic [5:0] run;
    logic       returned;
    logic [5:0] persist;

    // -------------------------------------------------------------------------
    // Conditions
    // -------------------------------------------------------------------------
    logic change;
    logic armed;
    logic long_run;
    logic persisted;
    logic missed;

    assign change    = primed && early != last_early;
    assign armed     = enable && gear == FINAL && holdoff == '0;
    assign long_run  = armed && !returned && run >= RUN;
    assign persisted = returned && !change && persist >= RUN - 6'd1;
    assign missed    = locked && count_done
                       && (count > TARGET + COUNT_BITS'(1) || count + COUNT_BITS'(1) < TARGET);

    // -------------------------------------------------------------------------
    // Hold-off after closing, wake and every gear change
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enabled   <= 1'b0;
            last_gear <= '0;
            holdoff   <= HOLDOFF;
        end else begin
            enabled   <= enable;
            last_gear <= gear;
            if (!enable || !enabled || gear != last_gear)
                holdoff <= HOLDOFF;
            else if (holdoff != '0)
                holdoff <= holdoff - 7'd1;
        end
    end

    // -------------------------------------------------------------------------
    // Equal decisions
    // -------------------------------------------------------------------------
    // A long run in the last gear first sends the accumulator back to a
    // faster gear. Loss is declared only if the same run then lasts another
    // LOSS_RUN decisions, because a supply step or ring noise also gives
    // long runs while the proportional path still holds the count.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_early <= 1'b0;
            primed     <= 1'b0;
            run        <= '0;
            returned   <= 1'b0;
            persist    <= '0;
            faster     <= 1'b0;
        end else begin
            faster <= 1'b0;

            if (!enable) begin
                primed   <= 1'b0;
                run      <= '0;
                returned <= 1'b0;
                persist  <= '0;
            end else begin
                last_early <= early;
                primed     <= 1'b1;

                if (!primed || change)
                    run <= 6'd1;
                else if (run != '1)
                    run <= run + 6'd1;

                if (long_run) begin
                    faster   <= 1'b1;
                    returned <= 1'b1;
                    persist  <= '0;
                end else if (returned && change) begin
                    returned <= 1'b0;
                end else if (returned && persist != '1) begin
                    persist <= persist + 6'd1;
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Lock, loss and count windows
    // -------------------------------------------------------------------------
    // lost keeps lock from being declared again in the cycles before the
    // sequencer takes the loss and drops enable.
    logic lost;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked      <= 1'b0;
            lost        <= 1'b0;
            loss        <= 1'b0;
            count_start <= 1'b0;
        end else begin
            loss        <= 1'b0;
            count_start <= 1'b0;

            if (!enable) begin
                locked <= 1'b0;
                lost   <= 1'b0;
            end else if (lost) begin
                locked <= 1'b0;
            end else if (rail || persisted || missed) begin
                locked <= 1'b0;
                lost   <= 1'b1;
                loss   <= 1'b1;
            end else begin
                if (armed)
                    locked <= 1'b1;
                if (locked && !count_busy && !count_start && !count_done)
                    count_start <= 1'b1;
            end
        end
    end

endmodule
