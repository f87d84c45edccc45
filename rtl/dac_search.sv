// =============================================================================
// dac_search.sv    counted binary search of the DAC upper bits
// =============================================================================
`timescale 1ps/1ps

module dac_search
    import gorelock_pkg::*;
(
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic                  abort,
    input  logic                  count_done,
    input  logic [COUNT_BITS-1:0] count,
    output logic                  count_start,
    output logic [11:0]           dac,
    output logic                  done,
    output logic                  fail
);

    localparam logic [COUNT_BITS-1:0] TARGET = COUNT_BITS'(COUNT_WINDOW);
    localparam logic [3:0]            LOWEST = 4'(12 - DAC_SEARCH_BITS);

    logic [3:0]  bit_index;
    logic        verify;
    logic [11:0] kept;

    // -------------------------------------------------------------------------
    // Count windows
    // -------------------------------------------------------------------------
    // A window's result is decided one cycle after it arrives. Every
    // decision but the one on the kept code asks for another window.
    logic                  step_start;
    logic                  step_done;
    logic                  deciding;
    logic [COUNT_BITS-1:0] measured;

    assign step_start = start || (deciding && !abort && !verify);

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
    // A trial bit is kept while the ring is not above the target. The last
    // window counts at the kept code and must land within one count of the
    // target.
    logic not_above;
    logic on_target;

    assign not_above = measured <= TARGET;
    assign on_target = measured + COUNT_BITS'(1) >= TARGET && measured <= TARGET + COUNT_BITS'(1);

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bit_index <= '0;
            verify    <= 1'b0;
            kept      <= '0;
            deciding  <= 1'b0;
            dac       <= '0;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            deciding <= step_done && !start;
            done     <= 1'b0;

            if (start) begin
                bit_index <= 4'd11;
                verify    <= 1'b0;
                kept      <= '0;
                dac       <= 12'h800;
                fail      <= 1'b0;
            end else if (!abort && deciding) begin
                if (verify) begin
                    fail <= !on_target;
                    done <= 1'b1;
                end else if (bit_index != LOWEST) begin
                    kept      <= not_above ? dac : kept;
                    dac       <= (not_above ? dac : kept) | (12'd1 << (bit_index - 4'd1));
                    bit_index <= bit_index - 4'd1;
                end else begin
                    kept   <= not_above ? dac : kept;
                    dac    <= not_above ? dac : kept;
                    verify <= 1'b1;
                end
            end
        end
    end

endmodule
