// =============================================================================
// output_gate.sv    clk_out gate control
// =============================================================================
`timescale 1ps/1ps

module output_gate (
    input  logic clk,
    input  logic rst_n,
    input  logic locked,
    input  logic close,
    output logic out_en
);

    // The gate opens one cycle after lock and closes on the edge of any close
    // request. The buffer retimes out_en on the ring's low phase.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            out_en <= 1'b0;
        else
            out_en <= locked && !close;
    end

endmodule
