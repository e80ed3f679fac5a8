`timescale 1ns / 1ps

module model_bench #(
    parameter real VDD = 1.2,
    parameter real PERIOD = 200.0e-9,
    parameter real RELEASE = 210.1e-9,

    // hold gain 1, 2 or 4, set on GAIN1 and GAIN0 from the start
    parameter int GAIN = 1,

    // ramp from -AMPLITUDE to +AMPLITUDE between RAMP_START and RAMP_END
    parameter real RAMP_START = 2.4e-6,
    parameter real RAMP_END = 8.8e-6,

    // tone from time zero, 1993 cycles in 4096 periods by default
    parameter real FREQUENCY = 2.432861328125e6,
    parameter real AMPLITUDE = 0.5,

    // the model's time step, which the inputs follow
    parameter real STEP = 0.1e-9,

    // lag of the macro's CLK behind the bench's clock source
    parameter real CLOCK_DELAY = 0.0,

    // the sample taken at the clock's fall at FIRST_SAMPLE, and each one
    // after it, is read 95 ns into its hold
    parameter real FIRST_SAMPLE = 2.5e-6,
    parameter int SAMPLES = 33,
    parameter int TONE = 0
);

    localparam real PI = 3.14159265358979323846;
    localparam real READ_DELAY = 95.0e-9;

    real inp;
    real inn;
    real vcmo = VDD / 2.0;
    logic clk = 1'b1;
    logic pd = 1'b1;
    logic gain1 = (GAIN == 4);
    logic gain0 = (GAIN == 2);
    real outp;
    real outn;
    logic ready;

    // the model's parameters come from the bench that compiles this one
    sampler #(.STEP(STEP)) dut (.*);

    initial begin
        if (GAIN != 1 && GAIN != 2 && GAIN != 4) begin
            $display("model_bench: no hold gain %0d", GAIN);
            $fatal(1);
        end
    end

    function automatic real level(input real time_now);
        if (TONE != 0)
            return AMPLITUDE * $sin(2.0 * PI * FREQUENCY * time_now);
        if (time_now <= RAMP_START) return -AMPLITUDE;
        if (time_now >= RAMP_END) return AMPLITUDE;
        return AMPLITUDE * (2.0 * (time_now - RAMP_START) / (RAMP_END - RAMP_START) - 1.0);
    endfunction

    // Inputs move half a step off the model's grid, so that no update races
    // it, and take the level of the next grid point, which the model then
    // reads without lag.
    initial begin
        inp = vcmo + level(0.0) / 2.0;
        inn = vcmo - level(0.0) / 2.0;
        #(STEP * 0.5e9);
        forever begin
            inp = vcmo + level($realtime * 1.0e-9 + STEP * 0.5) / 2.0;
            inn = vcmo - level($realtime * 1.0e-9 + STEP * 0.5) / 2.0;
            #(STEP * 1.0e9);
        end
    end

    initial begin
        #((PERIOD * 0.5 + CLOCK_DELAY) * 1.0e9);
        forever begin
            clk = 1'b0;
            #(PERIOD * 0.5e9);
            clk = 1'b1;
            #(PERIOD * 0.5e9);
        end
    end

    initial begin
        #(RELEASE * 1.0e9) pd = 1'b0;
    end

    // held values at the end of each hold
    integer out;
    string path;
    initial begin
        if (!$value$plusargs("out=%s", path)) begin
            $display("model_bench: no +out=PATH given");
            $fatal(1);
        end
        out = $fopen(path, "w");
        if (out == 0) begin
            $display("model_bench: cannot write %s", path);
            $fatal(1);
        end
        $fwrite(out, "time level held ready\n");
        #((FIRST_SAMPLE + READ_DELAY) * 1.0e9);
        repeat (SAMPLES) begin
            $fwrite(out, "%.9e %.9e %.9e %0d\n", $realtime * 1.0e-9,
                    level($realtime * 1.0e-9 - READ_DELAY), outp - outn, ready);
            #(PERIOD * 1.0e9);
        end
        $fclose(out);
        $finish;
    end

endmodule
