// =============================================================================
// register_block.sv    control and status registers
// =============================================================================
`timescale 1ps/1ps

module register_block
    import gorelock_pkg::*;
(
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic [2:0]            address,
    input  logic [15:0]           write_data,
    input  logic                  write,
    output logic [15:0]           read_data,
    input  logic                  locked,
    input  logic                  band_fail,
    input  logic                  trim_limit,
    input  logic                  loss,
    input  logic                  codes_valid,
    input  logic                  calibrating,
    input  logic                  stby,
    input  logic [2:0]            band,
    input  logic [3:0]            trim,
    input  logic [11:0]           dac,
    input  logic [COUNT_BITS-1:0] gain,
    input  logic [3:0]            state,
    input  logic [2:0]            gear,
    output logic [4:0]            ratio,
    output logic                  standby_request,
    output logic                  ratio_write
);

    // -------------------------------------------------------------------------
    // Map
    // -------------------------------------------------------------------------
    localparam logic [2:0] RATIO   = 3'd0;
    localparam logic [2:0] CONTROL = 3'd1;
    localparam logic [2:0] STATUS  = 3'd2;
    localparam logic [2:0] CODES   = 3'd3;
    localparam logic [2:0] DAC     = 3'd4;
    localparam logic [2:0] GAIN    = 3'd5;
    localparam logic [2:0] STATE   = 3'd6;

    localparam logic [15:0] LOWEST  = 16'(RATIO_MIN);
    localparam logic [15:0] HIGHEST = 16'(RATIO_MAX);

    logic loss_of_lock;
    logic write_error;

    // -------------------------------------------------------------------------
    // Writes
    // -------------------------------------------------------------------------
    // A ratio outside RATIO_MIN to RATIO_MAX, or a write to a read-only
    // address, is refused and sets write_error. Nothing held changes.
    logic in_range;
    logic refused;

    assign in_range    = write_data >= LOWEST && write_data <= HIGHEST;
    assign ratio_write = write && address == RATIO && in_range;
    assign refused     = write && ((address == RATIO && !in_range)
                                   || (address != RATIO && address != CONTROL && address != STATUS));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio           <= 5'(RATIO_RESET);
            standby_request <= 1'b0;
            loss_of_lock    <= 1'b0;
            write_error     <= 1'b0;
        end else begin
            if (ratio_write)
                ratio <= write_data[4:0];
            if (write && address == CONTROL)
                standby_request <= write_data[0];

            // sticky flags, cleared by writing 1
            if (loss)
                loss_of_lock <= 1'b1;
            else if (write && address == STATUS && write_data[3])
                loss_of_lock <= 1'b0;

            if (refused)
                write_error <= 1'b1;
            else if (write && address == STATUS && write_data[4])
                write_error <= 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Reads, one cycle after the address
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data <= '0;
        end else begin
            case (address)
                RATIO:   read_data <= {11'd0, ratio};
                CONTROL: read_data <= {15'd0, standby_request};
                STATUS:  read_data <= {8'd0, stby, calibrating, codes_valid, write_error,
                                       loss_of_lock, trim_limit, band_fail, locked};
                CODES:   read_data <= {8'd0, trim, 1'b0, band};
                DAC:     read_data <= {4'd0, dac};
                GAIN:    read_data <= {{(16 - COUNT_BITS){1'b0}}, gain};
                STATE:   read_data <= {9'd0, gear, state};
                default: read_data <= '0;
            endcase
        end
    end

endmodule
