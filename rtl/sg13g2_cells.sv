// =============================================================================
// sg13g2_cells.sv    Simulation models of instantiated kit cells
// =============================================================================

`timescale 1ns / 1ps

// Synthesis takes these cells from the kit's Liberty, so the models are left
// out there and serve Icarus runs without the kit's own Verilog.
`ifndef SYNTHESIS

// -----------------------------------------------------------------------------
// Clock gate, latch open while CLK is low
// -----------------------------------------------------------------------------
module sg13g2_lgcp_1 (
    output logic GCLK,
    input  logic CLK,
    input  logic GATE
);

    logic enable;

    always_latch begin
        if (!CLK) enable = GATE;
    end

    assign GCLK = CLK & enable;

endmodule

`endif
