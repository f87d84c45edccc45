// =============================================================================
// reset_test.sv    unknown outputs of gorelock_ctrl after reset
// =============================================================================
`timescale 1ps/1ps

module reset_test;

    localparam int PERIOD_PS = 4000;
    localparam int CYCLES    = gorelock_pkg::BIAS_SETTLE + 400;
    localparam int OUTPUTS   = 9;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        fb      = 1'b0;
    logic        early   = 1'bx;
    logic [2:0]  address = '0;
    logic [15:0] write_data = '0;
    logic        write = 1'b0;

    logic [2:0]  band;
    logic [11:0] dac;
    logic [3:0]  trim;
    logic [4:0]  ratio;
    logic        cp_en, stby, div_rst, out_en;
    logic [15:0] read_data;

    gorelock_ctrl dut (.*);

    always #(PERIOD_PS / 2) ref_clk = ~ref_clk;

    // -------------------------------------------------------------------------
    // Core stand-in: fb at the reference rate once the divider runs
    // -------------------------------------------------------------------------
    always @(posedge ref_clk) begin
        if (div_rst === 1'b0 && stby === 1'b0) begin
            fb <= #1300 1'b1;
            fb <= #3300 1'b0;
        end
    end

    // The sampler latch powers up unknown, so early stays X through reset
    // and resolves on the first edges after it.
    int unsigned seed = 5;

    always @(posedge ref_clk) begin
        if (rst_n === 1'b1)
            early <= #20 $urandom(seed) % 2;
    end

    // -------------------------------------------------------------------------
    // Output watch
    // -------------------------------------------------------------------------
    logic [OUTPUTS-1:0] unknown = '0;
    bit                 watching = 1'b0;

    task automatic look(input string when);
        logic [OUTPUTS-1:0] now;
        now = {$isunknown(band), $isunknown(dac), $isunknown(trim), $isunknown(ratio),
               $isunknown(cp_en), $isunknown(stby), $isunknown(div_rst), $isunknown(out_en),
               $isunknown(read_data)};
        for (int k = 0; k < OUTPUTS; k++)
            if (now[k] && !unknown[k])
                $display("unknown output %0d at %0t ps (%s)", OUTPUTS - 1 - k, $time, when);
        unknown |= now;
    endtask

    always @(negedge ref_clk)
        if (watching)
            look("clocked");

    // Reset comes out of an unknown level a little after time zero, so that
    // every process already waits on its edge.
    initial begin
        #10 rst_n = 1'b0;
        #90;
        watching = 1'b1;
        look("reset at time zero");

        // reset held, then released between edges
        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;

        // every register read back after reset
        for (int k = 0; k < 8; k++) begin
            @(negedge ref_clk);
            address = 3'(k);
        end
        repeat (CYCLES) @(negedge ref_clk);

        // reset again in the middle of a calibration, off the clock edge
        #700 rst_n = 1'b0;
        #100 look("second reset");
        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (CYCLES) @(negedge ref_clk);

        $display("outputs band dac trim ratio cp_en stby div_rst out_en read_data = %b", unknown);
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
