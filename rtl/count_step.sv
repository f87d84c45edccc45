// =============================================================================
// count_step.sv    settle, then one feedback count window
// =============================================================================
`timescale 1ps/1ps

module count_step
    import gorelock_pkg::*;
(
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic                  abort,
    input  logic                  count_done,
    input  logic [COUNT_BITS-1:0] count,
    output logic                  count_start,
    output logic                  done,
    output logic [COUNT_BITS-1:0] measured
);

    localparam logic [3:0] SETTLE = 4'(CODE_SETTLE);

    typedef enum logic [1:0] {
        IDLE,
        SETTLING,
        COUNTING
    } state_t;

    state_t     state;
    logic [3:0] timer;

    // done is not registered, so that a search can load its next code and
    // start again on the edge that ends the window. It is high while count
    // holds the result, and measured takes the result on the same edge.
    assign done = state == COUNTING && count_done && !abort;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            measured    <= '0;
            count_start <= 1'b0;
        end else begin
            count_start <= 1'b0;

            if (done)
                measured <= count;

            if (start) begin
                timer <= SETTLE;
                state <= SETTLING;
            end else if (abort || done) begin
                state <= IDLE;
            end else if (state == SETTLING) begin
                if (timer == '0) begin
                    count_start <= 1'b1;
                    state       <= COUNTING;
                end else begin
                    timer <= timer - 4'd1;
                end
            end
        end
    end

endmodule
