// =============================================================================
// accumulator.sv    integral path accumulator with gear ladder
// =============================================================================
`timescale 1ps/1ps

// The defaults must equal gorelock_pkg, which gorelock_ctrl passes down. The
// loop decks compile this file alone for d_cosim, so it imports nothing.
module accumulator #(
    parameter int WIDTH       = 18,
    parameter int FRACTION    = 6,
    parameter int LAST_GEAR   = 4,
    parameter int DWELL       = 16,
    parameter int RETURN_GEAR = 1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        run,
    input  logic        ladder,
    input  logic        load,
    input  logic [11:0] preset,
    input  logic [2:0]  start_gear,
    input  logic        faster,
    output logic [11:0] dac,
    output logic [2:0]  gear,
    output logic        rail
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------
    localparam logic [WIDTH-1:0] TOP      = {WIDTH{1'b1}};
    localparam logic [2:0]       FINAL    = 3'(LAST_GEAR);
    localparam logic [2:0]       RETURNED = 3'(RETURN_GEAR);
    localparam logic [4:0]       DWELLED  = 5'(DWELL);

    logic [WIDTH-1:0] total;
    logic [WIDTH-1:0] extreme;
    logic [4:0]       dwell;
    logic             last_early;
    logic             primed;
    logic             turned;

    // -------------------------------------------------------------------------
    // Step and next value
    // -------------------------------------------------------------------------
    // gears 0 to 4 step by 16, 4, 1, 1/4 and 1/16 LSB
    logic [10:0]      step;
    logic [WIDTH-1:0] raised;
    logic [WIDTH-1:0] lowered;
    logic             carry;
    logic             borrow;
    logic [WIDTH-1:0] next_total;
    logic [WIDTH:0]   sum;
    logic [WIDTH-1:0] midpoint;
    logic             change;
    logic             dwelt;
    logic             shift;
    logic             back;
    logic [2:0]       first_gear;

    assign step              = 11'd1024 >> (2 * gear);
    assign {carry, raised}   = {1'b0, total} + step;
    assign {borrow, lowered} = {1'b0, total} - step;
    assign sum               = {1'b0, total} + {1'b0, extreme};
    assign midpoint          = sum[WIDTH:1];

    // early is asserted when fb leads ref, and the ring must then slow down
    always_comb begin
        if (early)
            next_total = borrow ? '0 : lowered;
        else
            next_total = carry ? TOP : raised;
    end

    // The first decision after a load has nothing to differ from. A shift
    // needs a second sign change in the gear, because the midpoint of two
    // extremes of the limit cycle is its centre, and one extreme is not.
    // An extreme counts only once the gear has dwelt. A sign change soon
    // after a wake can lie at the held code with the ring's offset still to
    // be taken up, and a midpoint taken from it gives half the offset back.
    assign change     = primed && early != last_early;
    assign dwelt      = dwell >= DWELLED;
    assign back       = faster && gear > RETURNED;
    assign shift      = ladder && gear < FINAL && dwelt && change && turned;
    assign first_gear = (start_gear > FINAL) ? FINAL : start_gear;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    // The sampler makes a new decision on the same ref edge, after its latch
    // delay. The value taken here is therefore the one held from the previous
    // edge, which gives one cycle of latency.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            total      <= '0;
            extreme    <= '0;
            gear       <= '0;
            dwell      <= '0;
            last_early <= 1'b0;
            primed     <= 1'b0;
            turned     <= 1'b0;
            rail       <= 1'b0;
        end else if (load) begin
            total      <= {preset, {FRACTION{1'b0}}};
            extreme    <= '0;
            gear       <= first_gear;
            dwell      <= '0;
            last_early <= 1'b0;
            primed     <= 1'b0;
            turned     <= 1'b0;
            rail       <= 1'b0;
        end else if (run) begin
            last_early <= early;
            primed     <= 1'b1;

            if (back) begin
                total  <= next_total;
                gear   <= RETURNED;
                dwell  <= '0;
                turned <= 1'b0;
                rail   <= next_total == '0 || next_total == TOP;
            end else if (shift) begin
                total  <= midpoint;
                gear   <= gear + 3'd1;
                dwell  <= '0;
                turned <= 1'b0;
                rail   <= midpoint == '0 || midpoint == TOP;
            end else begin
                total  <= next_total;
                rail   <= next_total == '0 || next_total == TOP;
                if (dwell < DWELLED)
                    dwell <= dwell + 5'd1;
                if (change && dwelt) begin
                    extreme <= total;
                    turned  <= 1'b1;
                end
            end
        end
    end

    assign dac = total[WIDTH-1:FRACTION];

endmodule
