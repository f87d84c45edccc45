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
    localparam logic [3:0]            SETTLE = 4'(CODE_SETTLE);
    localparam logic [3:0]            LOWEST = 4'(12 - DAC_SEARCH_BITS);

    typedef enum logic [1:0] {
        IDLE,
        SETTLING,
        COUNTING,
        DECIDE
    } state_t;

    state_t                state;
    logic [3:0]            timer;
    logic [3:0]            bit_index;
    logic                  verify;
    logic [11:0]           kept;
    logic [COUNT_BITS-1:0] measured;

    // -------------------------------------------------------------------------
    // Decisions
    // -------------------------------------------------------------------------
    // A trial bit is kept while the ring is not above the target. The last
    // window counts at the kept code and must land on_target one count.
    logic not_above;
    logic on_target;

    assign not_above = measured <= TARGET;
    assign on_target    = measured + COUNT_BITS'(1) >= TARGET && measured <= TARGET + COUNT_BITS'(1);

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            bit_index   <= '0;
            verify      <= 1'b0;
            kept        <= '0;
            measured    <= '0;
            dac         <= '0;
            count_start <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;

            if (start) begin
                bit_index <= 4'd11;
                verify    <= 1'b0;
                kept      <= '0;
                dac       <= 12'h800;
                fail      <= 1'b0;
                timer     <= SETTLE;
                state     <= SETTLING;
            end else if (abort) begin
                state <= IDLE;
            end else begin
                case (state)
                    IDLE: ;

                    SETTLING: begin
                        if (timer == '0) begin
                            count_start <= 1'b1;
                            state       <= COUNTING;
                        end else begin
                            timer <= timer - 4'd1;
                        end
                    end

                    COUNTING: begin
                        if (count_done) begin
                            measured <= count;
                            state    <= DECIDE;
                        end
                    end

                    DECIDE: begin
                        timer <= SETTLE;
                        state <= SETTLING;

                        if (verify) begin
                            fail  <= !on_target;
                            done  <= 1'b1;
                            state <= IDLE;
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
                endcase
            end
        end
    end

endmodule
