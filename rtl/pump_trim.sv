// =============================================================================
// pump_trim.sv    two-code gain count and pump trim
// =============================================================================
`timescale 1ps/1ps

module pump_trim
    import gorelock_pkg::*;
(
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic                  abort,
    input  logic [11:0]           lock_code,
    input  logic                  count_done,
    input  logic [COUNT_BITS-1:0] count,
    output logic                  count_start,
    output logic [11:0]           dac,
    output logic [COUNT_BITS-1:0] gain,
    output logic [3:0]            trim,
    output logic                  trim_limit,
    output logic                  done
);

    localparam logic [3:0]  SETTLE  = 4'(CODE_SETTLE);
    localparam logic [11:0] HALF    = 12'(GAIN_DELTA / 2);
    localparam logic [11:0] DELTA   = 12'(GAIN_DELTA);
    localparam logic [11:0] HIGHEST = 12'(4095 - GAIN_DELTA);
    localparam int          PRODUCT = COUNT_BITS + 6;
    localparam logic [PRODUCT-1:0] TWICE_TARGET = PRODUCT'(2 * GAIN_TARGET);

    typedef enum logic [2:0] {
        IDLE,
        SETTLING,
        COUNTING,
        LOAD,
        SOLVE
    } state_t;

    state_t                state;
    logic [3:0]            timer;
    logic                  second;
    logic [COUNT_BITS-1:0] low_count;
    logic [4:0]            index;
    logic [PRODUCT-1:0]    product;

    // -------------------------------------------------------------------------
    // Code pair
    // -------------------------------------------------------------------------
    // The pair keeps GAIN_DELTA apart near the DAC ends by sliding off centre.
    logic [11:0] low_code;

    always_comb begin
        if (lock_code < HALF)
            low_code = '0;
        else if (lock_code - HALF > HIGHEST)
            low_code = HIGHEST;
        else
            low_code = lock_code - HALF;
    end

    // -------------------------------------------------------------------------
    // Trim law
    // -------------------------------------------------------------------------
    // trim = round(GAIN_TARGET / D) - TRIM_BASE with halves rounded down,
    // which is the largest t with 2 x GAIN_TARGET > (2 x TRIM_BASE - 1 + 2t) x D.
    // The products are stepped by 2D, one a cycle, to avoid a divider.
    logic [PRODUCT-1:0] first_product;
    logic [PRODUCT-1:0] product_step;
    logic               fits;

    assign first_product = PRODUCT'(2 * TRIM_BASE - 1) * PRODUCT'(gain);
    assign product_step  = PRODUCT'(gain) << 1;
    assign fits          = TWICE_TARGET > product;

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            second      <= 1'b0;
            low_count   <= '0;
            index       <= '0;
            product     <= '0;
            dac         <= '0;
            gain        <= '0;
            trim        <= 4'(TRIM_RESET);
            trim_limit  <= 1'b0;
            count_start <= 1'b0;
            done        <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;

            if (start) begin
                dac    <= low_code;
                second <= 1'b0;
                timer  <= SETTLE;
                state  <= SETTLING;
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
                            if (!second) begin
                                low_count <= count;
                                dac       <= dac + DELTA;
                                second    <= 1'b1;
                                timer     <= SETTLE;
                                state     <= SETTLING;
                            end else begin
                                gain  <= count > low_count ? count - low_count : '0;
                                state <= LOAD;
                            end
                        end
                    end

                    LOAD: begin
                        product <= first_product;
                        index   <= '0;
                        state   <= SOLVE;
                    end

                    SOLVE: begin
                        if (index == 5'd16) begin
                            trim       <= 4'd15;
                            trim_limit <= fits;
                            done       <= 1'b1;
                            state      <= IDLE;
                        end else if (fits) begin
                            product <= product + product_step;
                            index   <= index + 5'd1;
                        end else begin
                            trim       <= index == 5'd0 ? 4'd0 : 4'(index - 5'd1);
                            trim_limit <= index == 5'd0;
                            done       <= 1'b1;
                            state      <= IDLE;
                        end
                    end
                endcase
            end
        end
    end

endmodule
