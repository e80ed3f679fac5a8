// Simulation model of the kit's latch clock gate, for Icarus, which cannot read
// the kit's own Verilog. Synthesis takes the cell from the Liberty instead.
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
