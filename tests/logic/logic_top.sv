// =============================================================================
// logic_top.sv    testbench wrapper of gorelock_ctrl for the plant loop
// =============================================================================
`timescale 1ps/1ps

module logic_top;

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------
    localparam int PERIOD_PS    = 4000;
    localparam int EARLY_PS     = 20;
    localparam int PULSE_PS     = 200;
    localparam int LATE_PS      = 3000;
    localparam int EDGES        = 6;
    localparam int TIME_BITS    = 12;

    // -------------------------------------------------------------------------
    // Stimulus from the plant, written once a cycle just after the ref edge
    // -------------------------------------------------------------------------
    // drive = {late value, late, toggle, early, count[2:0], time5 .. time0},
    // times in ps after the write. Each write schedules its own fb pulses and
    // decision, so no Python call waits on a single edge. With late set, early
    // is forced to the late value from LATE_PS after the write to the next
    // decision, after the falling edge at which the logic takes it.
    logic [EDGES*TIME_BITS+6:0] drive = '0;
    logic                       ref_clk = 1'b0;
    logic                       fb = 1'b0;
    logic                       early = 1'b0;
    logic                       rst_n = 1'b0;
    logic [2:0]                 address = '0;
    logic [15:0]                write_data = '0;
    logic                       write = 1'b0;

    always #(PERIOD_PS / 2) ref_clk = ~ref_clk;

    always @(drive) begin
        early <= #(EARLY_PS) drive[EDGES*TIME_BITS+3];
        if (drive[EDGES*TIME_BITS+5])
            early <= #(LATE_PS) drive[EDGES*TIME_BITS+6];
        for (int k = 0; k < EDGES; k++) begin
            if (k < drive[EDGES*TIME_BITS +: 3]) begin
                fb <= #(drive[k*TIME_BITS +: TIME_BITS]) 1'b1;
                fb <= #(drive[k*TIME_BITS +: TIME_BITS] + PULSE_PS) 1'b0;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Device
    // -------------------------------------------------------------------------
    logic [2:0]  band;
    logic [11:0] dac;
    logic [3:0]  trim;
    logic [4:0]  ratio;
    logic        cp_en, stby, div_rst, out_en;
    logic [15:0] read_data;

    gorelock_ctrl ctrl (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .fb         (fb),
        .early      (early),
        .band       (band),
        .dac        (dac),
        .trim       (trim),
        .ratio      (ratio),
        .cp_en      (cp_en),
        .stby       (stby),
        .div_rst    (div_rst),
        .out_en     (out_en),
        .address    (address),
        .write_data (write_data),
        .write      (write),
        .read_data  (read_data)
    );

    // -------------------------------------------------------------------------
    // Everything the plant and the checks read, in one word
    // -------------------------------------------------------------------------
    logic [40:0] probe;
    logic [13:0] bias_timer;

    assign probe = {ctrl.trim_limit, ctrl.codes_valid, ctrl.failed, ctrl.faster, ctrl.loss,
                    ctrl.gear, ctrl.state, ctrl.locked, out_en, stby, div_rst, cp_en,
                    ratio, trim, dac, band};
    assign bias_timer = ctrl.sequence_control.timer;

endmodule
