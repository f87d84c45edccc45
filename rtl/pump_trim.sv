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

    localparam logic [11:0] HALF    = 12'(GAIN_DELTA / 2);
    localparam logic [11:0] DELTA   = 12'(GAIN_DELTA);
    localparam logic [11:0] HIGHEST = 12'(4095 - GAIN_DELTA);
    localparam int          PRODUCT = COUNT_BITS + 6;
    localparam logic [PRODUCT-1:0] TWICE_TARGET = PRODUCT'(2 * GAIN_TARGET);

    typedef enum logic [1:0] {
        IDLE,
        LOAD,
        SOLVE
    } state_t;

    state_t             state;
    logic               second;
    logic [4:0]         index;
    logic [PRODUCT-1:0] product;

    // -------------------------------------------------------------------------
    // Count windows
    // -------------------------------------------------------------------------
    // The high code is loaded, and its settling started, on the edge that
    // ends the low code's window.
    logic                  step_start;
    logic                  step_done;
    logic [COUNT_BITS-1:0] low_count;

    assign step_start = start || (step_done && !second);

    count_step step (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (step_start),
        .abort       (abort),
        .count_done  (count_done),
        .count       (count),
        .count_start (count_start),
        .done        (step_done),
        .measured    (low_count)
    );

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
    // low_count still holds the low code's result on the edge that ends the
    // second window, while count holds the high code's.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            second     <= 1'b0;
            index      <= '0;
            product    <= '0;
            dac        <= '0;
            gain       <= '0;
            trim       <= 4'(TRIM_RESET);
            trim_limit <= 1'b0;
            done       <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start) begin
                dac    <= low_code;
                second <= 1'b0;
                state  <= IDLE;
            end else if (abort) begin
                state <= IDLE;
            end else if (step_done && !second) begin
                dac    <= dac + DELTA;
                second <= 1'b1;
            end else if (step_done) begin
                gain  <= count > low_count ? count - low_count : '0;
                state <= LOAD;
            end else begin
                case (state)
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

                    default: ;
                endcase
            end
        end
    end

endmodule
