// =============================================================================
// band_search.sv    band choice by counts at the band edges
// =============================================================================
`timescale 1ps/1ps

module band_search
    import gorelock_pkg::*;
(
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic                  abort,
    input  logic                  count_done,
    input  logic [COUNT_BITS-1:0] count,
    output logic                  count_start,
    output logic [2:0]            band,
    output logic                  dac_top,
    output logic                  done,
    output logic                  fail
);

    localparam logic [COUNT_BITS-1:0] TARGET = COUNT_BITS'(COUNT_WINDOW);

    typedef enum logic [1:0] {
        BOTTOM,
        ZERO,
        TOP
    } window_t;

    window_t               window;
    logic [1:0]            bit_index;
    logic [2:0]            candidate;
    logic                  found;
    logic [COUNT_BITS-1:0] bottom;

    // -------------------------------------------------------------------------
    // Count windows
    // -------------------------------------------------------------------------
    // A window's result is decided one cycle after it arrives. Only a
    // decision on a band bottom asks for another window.
    logic                  step_start;
    logic                  step_done;
    logic                  deciding;
    logic [COUNT_BITS-1:0] measured;

    assign step_start = start || (deciding && !abort && window == BOTTOM);

    count_step step (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (step_start),
        .abort       (abort),
        .count_done  (count_done),
        .count       (count),
        .count_start (count_start),
        .done        (step_done),
        .measured    (measured)
    );

    // -------------------------------------------------------------------------
    // Decisions
    // -------------------------------------------------------------------------
    // A band qualifies when its bottom (DAC at zero) lies below the target.
    // The slower neighbour is then taken only if its top clears the target by
    // more than the chosen band's bottom does, which keeps the target nearer
    // the middle of the band that is used.
    logic                  below;
    logic                  reaches;
    logic [COUNT_BITS-1:0] margin_low;
    logic [COUNT_BITS-1:0] margin_high;
    logic                  slower;

    assign below       = measured < TARGET;
    assign reaches     = measured >= TARGET;
    assign margin_low  = TARGET - bottom;
    assign margin_high = measured - TARGET;
    assign slower      = reaches && margin_high > margin_low;

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window    <= BOTTOM;
            bit_index <= '0;
            candidate <= '0;
            found     <= 1'b0;
            bottom    <= '0;
            deciding  <= 1'b0;
            band      <= '0;
            dac_top   <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            deciding <= step_done && !start;
            done     <= 1'b0;

            if (start) begin
                window    <= BOTTOM;
                bit_index <= 2'd2;
                candidate <= '0;
                found     <= 1'b0;
                band      <= 3'b100;
                dac_top   <= 1'b0;
                fail      <= 1'b0;
            end else if (abort) begin
                dac_top <= 1'b0;
            end else if (deciding) begin
                case (window)
                    // binary search from band 4 down to band 1
                    BOTTOM: begin
                        if (below) begin
                            candidate <= band;
                            bottom    <= measured;
                            found     <= 1'b1;
                        end
                        if (bit_index != 2'd0) begin
                            band      <= (below ? band : candidate) | (3'b001 << (bit_index - 2'd1));
                            bit_index <= bit_index - 2'd1;
                        end else if (below || found) begin
                            band    <= (below ? band : candidate) - 3'd1;
                            dac_top <= 1'b1;
                            window  <= TOP;
                        end else begin
                            band   <= 3'd0;
                            window <= ZERO;
                        end
                    end

                    // nothing qualified above band 0, which the search never counts
                    ZERO: begin
                        fail <= !below;
                        done <= 1'b1;
                    end

                    // top of the slower neighbour
                    TOP: begin
                        band    <= slower ? candidate - 3'd1 : candidate;
                        dac_top <= 1'b0;
                        done    <= 1'b1;
                    end
                endcase
            end
        end
    end

endmodule
