// =============================================================================
// accumulator.sv    integral path accumulator with gear ladder
// =============================================================================
`timescale 1ps/1ps

module accumulator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        run,
    input  logic        ladder,
    input  logic        load,
    input  logic [11:0] preset,
    input  logic [2:0]  start_gear,
    output logic [11:0] dac,
    output logic [2:0]  gear,
    output logic        rail
);

    // ---------------------------------------------------------------------
    // Constants
    // ---------------------------------------------------------------------
    localparam int          WIDTH     = 18;
    localparam int          FRACTION  = 6;
    localparam logic [2:0]  LAST_GEAR = 3'd4;
    localparam logic [4:0]  DWELL     = 5'd16;
    localparam logic [WIDTH-1:0] TOP  = {WIDTH{1'b1}};

    logic [WIDTH-1:0] total;
    logic [4:0]       dwell;
    logic             last_early;

    // ---------------------------------------------------------------------
    // Step and next value
    // ---------------------------------------------------------------------
    // gears 0 to 4 step by 16, 4, 1, 1/4 and 1/16 LSB
    logic [10:0]      step;
    logic [WIDTH-1:0] raised;
    logic [WIDTH-1:0] lowered;
    logic             carry;
    logic             borrow;
    logic [WIDTH-1:0] next_total;
    logic             shift;
    logic [2:0]       first_gear;

    assign step              = 11'd1024 >> (2 * gear);
    assign {carry, raised}   = {1'b0, total} + step;
    assign {borrow, lowered} = {1'b0, total} - step;

    // early is asserted when fb leads ref, and the ring must then slow down
    always_comb begin
        if (early)
            next_total = borrow ? '0 : lowered;
        else
            next_total = carry ? TOP : raised;
    end

    assign shift      = ladder && gear != LAST_GEAR && dwell >= DWELL && early != last_early;
    assign first_gear = (start_gear > LAST_GEAR) ? LAST_GEAR : start_gear;

    // ---------------------------------------------------------------------
    // State
    // ---------------------------------------------------------------------
    // The sampler makes a new decision on the same ref edge, after its latch
    // delay. The value taken here is therefore the one held from the previous
    // edge, which gives one cycle of latency.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            total      <= '0;
            gear       <= '0;
            dwell      <= '0;
            last_early <= 1'b0;
            rail       <= 1'b0;
        end else if (load) begin
            total      <= {preset, {FRACTION{1'b0}}};
            gear       <= first_gear;
            dwell      <= '0;
            last_early <= 1'b0;
            rail       <= 1'b0;
        end else if (run) begin
            total      <= next_total;
            last_early <= early;
            rail       <= next_total == '0 || next_total == TOP;

            if (shift) begin
                gear  <= gear + 3'd1;
                dwell <= '0;
            end else if (dwell < DWELL) begin
                dwell <= dwell + 5'd1;
            end
        end
    end

    assign dac = total[WIDTH-1:FRACTION];

endmodule
