// =============================================================================
// feedback_counter.sv    feedback edge count over reference windows
// =============================================================================
`timescale 1ps/1ps

module feedback_counter
    import gorelock_pkg::*;
(
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  fb,
    input  logic                  start,
    input  logic                  long_window,
    input  logic                  cancel,
    output logic                  busy,
    output logic                  done,
    output logic [COUNT_BITS-1:0] count
);

    // -------------------------------------------------------------------------
    // Feedback domain
    // -------------------------------------------------------------------------
    // The count runs free in Gray code, so a reference edge that samples it
    // while it moves sees the old or the new value and never a mixture. The
    // reset is not synchronised to fb, because fb is held still by the
    // divider reset whenever rst_n changes.
    logic [COUNT_BITS-1:0] fb_binary;
    logic [COUNT_BITS-1:0] fb_gray;
    logic [COUNT_BITS-1:0] fb_next;

    assign fb_next = fb_binary + 1'b1;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_next;
            fb_gray   <= fb_next ^ (fb_next >> 1);
        end
    end

    // -------------------------------------------------------------------------
    // Crossing to the reference domain
    // -------------------------------------------------------------------------
    (* async_reg = "true" *) logic [COUNT_BITS-1:0] gray_meta;
    (* async_reg = "true" *) logic [COUNT_BITS-1:0] gray_sync;
    logic [COUNT_BITS-1:0] total;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end
    end

    function automatic logic [COUNT_BITS-1:0] binary(input logic [COUNT_BITS-1:0] gray);
        logic [COUNT_BITS-1:0] value;
        value = gray;
        for (int shift = 1; shift < COUNT_BITS; shift = shift * 2)
            value = value ^ (value >> shift);
        return value;
    endfunction

    assign total = binary(gray_sync);

    // -------------------------------------------------------------------------
    // Window
    // -------------------------------------------------------------------------
    localparam logic [9:0] SHORT = 10'(COUNT_WINDOW);
    localparam logic [9:0] LONG  = 10'(GAIN_WINDOW);

    logic [COUNT_BITS-1:0] base;
    logic [9:0]            remaining;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            base      <= '0;
            remaining <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            count     <= '0;
        end else begin
            done <= 1'b0;
            if (cancel) begin
                busy <= 1'b0;
            end else if (start && !busy) begin
                base      <= total;
                remaining <= long_window ? LONG : SHORT;
                busy      <= 1'b1;
            end else if (busy) begin
                remaining <= remaining - 10'd1;
                if (remaining == 10'd1) begin
                    count <= total - base;
                    done  <= 1'b1;
                    busy  <= 1'b0;
                end
            end
        end
    end

endmodule
