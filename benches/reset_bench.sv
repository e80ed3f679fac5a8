`timescale 1ns / 1ps

module reset_bench;

    localparam real PERIOD = 200.0;

    real inp = 0.6;
    real inn = 0.6;
    real vcmo = 0.6;
    logic clk;
    logic pd;
    real outp;
    real outn;
    logic ready;

    // GAIN stays unknown over the whole test, so that PD alone must set the gain
    logic gain1;
    logic gain0;

    sampler dut (.*);

    localparam int OUTPUTS = 7;
    logic [OUTPUTS-1:0] outputs;
    assign outputs = {dut.control.bias_en, dut.control.clk_en, dut.control.cmfb_rst,
                      dut.control.ready, dut.control.fb1, dut.control.fb23, ready};
    string names[OUTPUTS] = '{"bias_en", "clk_en", "cmfb_rst", "ready", "fb1", "fb23", "READY"};
    logic [OUTPUTS-1:0] unknown = '0;

    task automatic count_unknown();
        for (int i = 0; i < OUTPUTS; i++) begin
            if ((outputs[OUTPUTS - 1 - i] === 1'bx || outputs[OUTPUTS - 1 - i] === 1'bz)
                    && !unknown[OUTPUTS - 1 - i]) begin
                unknown[OUTPUTS - 1 - i] = 1'b1;
                $display("unknown %s at %0.3f ns", names[i], $realtime);
            end
        end
    endtask

    // CLK and PD start unknown with the flops, as while the supply ramps
    initial begin
        #1;
        if (dut.control.clk_en !== 1'bx || dut.control.cmfb_rst !== 1'bx
                || dut.control.ready !== 1'bx || dut.control.fb1 !== 1'bx
                || dut.control.fb23 !== 1'bx) begin
            $display("reset_bench: the sequencer's flops are known before power-down");
            $fatal(1);
        end

        // PD with CLK still unknown, then with it low and running
        #4 pd = 1'b1;
        #5 count_unknown();
        clk = 1'b0;
        #(PERIOD / 2.0) count_unknown();
        repeat (4) begin
            #(PERIOD / 4.0) clk = 1'b1;
            #(PERIOD / 4.0) count_unknown();
            #(PERIOD / 4.0) clk = 1'b0;
            #(PERIOD / 4.0) count_unknown();
        end

        $display("reset_unknowns = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
