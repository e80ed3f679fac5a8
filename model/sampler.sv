`timescale 1ns / 1ps

module sampler #(
    // The defaults are the model bench's figures at tt_1v20_27c, with the
    // noise off; the bench sets every one from its block runs at its corner.

    // sampling network
    parameter real CS = 1.006e-12,
    parameter real SOURCE_OHMS = 0.0,
    parameter real GON_CENTRE = 38.93e-3,
    parameter real GON_SLOPE = -69.09e-3,
    parameter real GON_CURVE = 1.192,
    parameter real GON_CUBIC = -0.108,
    parameter real GON_QUARTIC = -4.22,
    parameter real INPUT_CENTRE = 1.883e-12,
    parameter real INPUT_SLOPE = 0.333e-12,
    parameter real INPUT_CURVE = -3.55e-12,
    parameter real INPUT_CUBIC = -1.80e-12,
    parameter real INPUT_QUARTIC = 39.3e-12,
    parameter real BOTTOM_FARADS = 0.515e-12,
    parameter real S1_OHMS = 183.4,
    parameter real SUMMING_FARADS = 0.471e-12,
    parameter real SAMPLE_DELAY = 0.366e-9,
    parameter real HOLD_DELAY = 2.156e-9,

    // amplifier in hold
    parameter real GAIN_CENTRE = 850.2,
    parameter real GAIN_CURVE = -301.9,
    parameter real GAIN_QUARTIC = -715.0,
    parameter real BETA = 0.347,
    parameter real TAU = 3.05e-9,
    parameter real SLEW = 40.7e6,
    parameter real CM_ERROR = 0.0,
    parameter real OFFSET = 0.0,

    // noise, in V rms differential
    parameter real KTC_NOISE = 0.0,
    parameter real OTA_NOISE = 0.0,
    parameter int SEED = 1,

    // sequencer
    parameter int BIAS_CYCLES = 1,
    parameter int SETTLE_CYCLES = 1,

    parameter real STEP = 0.1e-9
) (
    input  real  inp,
    input  real  inn,
    input  real  vcmo,
    input  logic clk,
    input  logic pd,
    input  logic gain1,
    input  logic gain0,
    output real  outp,
    output real  outn,
    output logic ready
);


    logic bias_en;
    logic clk_en;
    logic cmfb_rst;
    logic fb1;
    logic fb23;

    sequencer #(
        .BIAS_CYCLES(BIAS_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) control (
        .clk(clk),
        .pd(pd),
        .gain1(gain1),
        .gain0(gain0),
        .bias_en(bias_en),
        .clk_en(clk_en),
        .cmfb_rst(cmfb_rst),
        .ready(ready),
        .fb1(fb1),
        .fb23(fb23)
    );

    // each side's held charge over Cs, the differential output and its target
    real bottom_p;
    real bottom_n;
    real held;
    real target;
    real sampled;
    logic tracking = 1'b1;
    logic holding = 1'b0;

    real last_time = 0.0;
    real last_inp = 0.0;
    real last_inn = 0.0;
    integer seed = SEED;

    // input switch, from its on-conductance about VCMO
    function automatic real switch_ohms(input real level);
        real x;
        x = level - vcmo;
        return 1.0 / (GON_CENTRE + x * (GON_SLOPE + x * (GON_CURVE + x * (GON_CUBIC + x * GON_QUARTIC))));
    endfunction

    // all that the source charges at one input pin, Cs included
    function automatic real input_farads(input real level);
        real x;
        x = level - vcmo;
        return INPUT_CENTRE + x * (INPUT_SLOPE + x * (INPUT_CURVE + x * (INPUT_CUBIC + x * INPUT_QUARTIC)));
    endfunction

    // The held charge lags the input by the time constants of the paths
    // that charge it: the source charges the whole input, the input switch
    // Cs and the rest of the bottom plate, and S1 Cs and the summing node.
    function automatic real tracking_delay(input real level);
        return SOURCE_OHMS * input_farads(level) + switch_ohms(level) * (CS + BOTTOM_FARADS)
            + S1_OHMS * (CS + SUMMING_FARADS);
    endfunction

    // OTA gain against its differential output, even in the output
    function automatic real open_loop_gain(input real differential);
        real square;
        square = differential * differential;
        return GAIN_CENTRE + square * (GAIN_CURVE + square * GAIN_QUARTIC);
    endfunction

    // a first-order hold of the input, exact for an input that ramps over the step
    function automatic real track(input real plate, input real from, input real to, input real span);
        real tau;
        real slope;
        tau = tracking_delay(plate);
        slope = (to - from) / span;
        return to - tau * slope + (plate - from + tau * slope) * $exp(-span / tau);
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // The OTA's differential input that holds a given output is the integral
    // of 1/A over the output, taken here by Simpson's rule on eight steps.
    function automatic real amplifier_input(input real differential);
        real sum;
        sum = 1.0 / open_loop_gain(0.0) + 1.0 / open_loop_gain(differential);
        for (int k = 1; k < 8; k++)
            sum += ((k % 2 == 1) ? 4.0 : 2.0) / open_loop_gain(differential * k / 8.0);
        return sum * differential / 24.0;
    endfunction

    // held value with the static error of finite loop gain
    function automatic real static_value(input real charge);
        real value;
        value = charge;
        repeat (4) value = charge - amplifier_input(value) / BETA;
        return value;
    endfunction

    // slewing, then settling with the loop's time constant
    function automatic real settle(input real value, input real span);
        real error;
        real linear;
        real run;
        error = target - value;
        linear = SLEW * TAU;
        if (magnitude(error) > linear) begin
            run = (magnitude(error) - linear) / SLEW;
            if (run >= span) return value + ((error > 0.0) ? SLEW * span : -SLEW * span);
            error = (error > 0.0) ? linear : -linear;
            span = span - run;
        end
        return target - error * $exp(-span / TAU);
    endfunction

    task automatic advance();
        real now;
        real span;
        now = $realtime * 1.0e-9;
        span = now - last_time;
        if (span > 0.0) begin
            if (tracking) begin
                bottom_p = track(bottom_p, last_inp, inp, span);
                bottom_n = track(bottom_n, last_inn, inn, span);
            end
            if (holding) held = settle(held, span);
        end
        last_time = now;
        last_inp = inp;
        last_inn = inn;

        if (pd) begin
            outp = vcmo;
            outn = vcmo;
        end else begin
            outp = vcmo + CM_ERROR + held / 2.0;
            outn = vcmo + CM_ERROR - held / 2.0;
        end

        // in hold each capacitor flips onto its output
        if (holding) begin
            bottom_p = outp;
            bottom_n = outn;
        end
    endtask

    initial begin
        bottom_p = inp;
        bottom_n = inn;
        held = 0.0;
        target = 0.0;
        sampled = 0.0;
        outp = vcmo;
        outn = vcmo;
    end

    always #(STEP * 1.0e9) advance();

    // sample at ph1e, hold at ph2; a stopped clock generator rests in ph1
    always @(negedge clk) begin
        if (clk_en && !pd) begin
            #(SAMPLE_DELAY * 1.0e9);
            advance();
            sampled = bottom_p - bottom_n + KTC_NOISE * normal();
            tracking = 1'b0;
            #((HOLD_DELAY - SAMPLE_DELAY) * 1.0e9);
            advance();
            target = static_value(sampled + OFFSET) + OTA_NOISE * normal();
            held = 0.0;
            holding = 1'b1;
            advance();
        end
    end

    // ph1 shorts the outputs and reconnects the inputs
    always @(posedge clk or posedge pd) begin
        advance();
        holding = 1'b0;
        tracking = 1'b1;
        held = 0.0;
        advance();
    end

endmodule
