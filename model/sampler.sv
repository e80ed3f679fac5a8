`timescale 1ns / 1ps

module sampler #(
    // The defaults are the model bench's figures at tt_1v20_27c, with the
    // noise off; the bench sets every one from its block runs at its corner.

    // sampling network
    parameter real CS = 1.001e-12,
    parameter real SOURCE_OHMS = 0.0,
    parameter real GON_CENTRE = 38.93e-3,
    parameter real GON_SLOPE = -69.09e-3,
    parameter real GON_CURVE = 1.192,
    parameter real GON_CUBIC = -0.108,
    parameter real GON_QUARTIC = -4.22,
    parameter real INPUT_CENTRE = 1.977e-12,
    parameter real INPUT_SLOPE = 0.339e-12,
    parameter real INPUT_CURVE = -3.55e-12,
    parameter real INPUT_CUBIC = -1.80e-12,
    parameter real INPUT_QUARTIC = 39.3e-12,
    parameter real BOTTOM_FARADS = 0.611e-12,
    parameter real S1_OHMS = 183.4,
    parameter real SUMMING_FARADS = 0.921e-12,
    parameter real SAMPLE_DELAY = 0.373e-9,
    parameter real HOLD_DELAY = 2.220e-9,

    // Loop in hold: the static loop gain at zero output at each gain, and
    // its fall with the output, which is the same at every gain.
    parameter real LOOP_G1 = 197.9,
    parameter real LOOP_G2 = 98.94,
    parameter real LOOP_G4 = 49.47,
    parameter real LOOP_CURVE = -0.176,
    parameter real LOOP_QUARTIC = -0.418,
    parameter real TAU_G1 = 1.99e-9,
    parameter real TAU_G2 = 3.47e-9,
    parameter real TAU_G4 = 6.12e-9,
    parameter real SLEW_G1 = 71.5e6,
    parameter real SLEW_G2 = 73.5e6,
    parameter real SLEW_G4 = 80.9e6,
    parameter real CM_ERROR = 0.0,
    parameter real OFFSET = 0.0,

    // Noise in V rms differential: KTC_NOISE on the sampled charge, which
    // the hold multiplies by the gain, and the OTA's at the output.
    parameter real KTC_NOISE = 0.0,
    parameter real OTA_NOISE_G1 = 0.0,
    parameter real OTA_NOISE_G2 = 0.0,
    parameter real OTA_NOISE_G4 = 0.0,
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

    // the hold's gain and loop, set at the start of each hold
    int flipped = 4;
    real gain = 1.0;
    real loop_centre = LOOP_G1;
    real tau = TAU_G1;
    real slew = SLEW_G1;
    real ota_noise = OTA_NOISE_G1;

    real last_time = 0.0;
    real last_inp = 0.0;
    real last_inn = 0.0;

    // the inputs at the last point of the model's time grid, and their slopes
    real grid_time = 0.0;
    real grid_inp = 0.0;
    real grid_inn = 0.0;
    real slope_p = 0.0;
    real slope_n = 0.0;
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

    // static loop gain against the differential output, even in the output
    function automatic real loop_gain(input real differential);
        real square;
        square = differential * differential;
        return loop_centre * (1.0 + square * (LOOP_CURVE + square * LOOP_QUARTIC));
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

    // The static error of a settled hold is the integral of 1/T over the
    // output, taken here by Simpson's rule on eight steps. T is not the OTA's
    // gain times one feedback factor: most of the error is charge that nodes
    // inside the OTA couple back onto the summing nodes, and it grows less
    // towards full scale than the OTA's own input does.
    function automatic real static_error(input real differential);
        real sum;
        sum = 1.0 / loop_gain(0.0) + 1.0 / loop_gain(differential);
        for (int k = 1; k < 8; k++)
            sum += ((k % 2 == 1) ? 4.0 : 2.0) / loop_gain(differential * k / 8.0);
        return sum * differential / 24.0;
    endfunction

    // held value with the static error of finite loop gain
    function automatic real static_value(input real ideal);
        real value;
        value = ideal;
        repeat (4) value = ideal - static_error(value);
        return value;
    endfunction

    // slewing, then settling with the loop's time constant
    function automatic real settle(input real value, input real span);
        real error;
        real linear;
        real run;
        error = target - value;
        linear = slew * tau;
        if (magnitude(error) > linear) begin
            run = (magnitude(error) - linear) / slew;
            if (run >= span) return value + ((error > 0.0) ? slew * span : -slew * span);
            error = (error > 0.0) ? linear : -linear;
            span = span - run;
        end
        return target - error * $exp(-span / tau);
    endfunction

    // The inputs are read on the time grid alone. Between its points they
    // are extrapolated along the slope of the last step, so that a sample
    // taken off the grid sees the input at its own instant, within the
    // input's curvature over one step.
    task automatic advance(input bit on_grid);
        real now;
        real span;
        real level_p;
        real level_n;
        now = $realtime * 1.0e-9;
        span = now - last_time;
        if (on_grid) begin
            if (now > grid_time) begin
                slope_p = (inp - grid_inp) / (now - grid_time);
                slope_n = (inn - grid_inn) / (now - grid_time);
            end
            grid_time = now;
            grid_inp = inp;
            grid_inn = inn;
        end
        level_p = grid_inp + slope_p * (now - grid_time);
        level_n = grid_inn + slope_n * (now - grid_time);
        if (span > 0.0) begin
            if (tracking) begin
                bottom_p = track(bottom_p, last_inp, level_p, span);
                bottom_n = track(bottom_n, last_inn, level_n, span);
            end
            if (holding) held = settle(held, span);
        end
        last_time = now;
        last_inp = level_p;
        last_inn = level_n;

        if (pd) begin
            outp = vcmo;
            outn = vcmo;
        end else begin
            outp = vcmo + CM_ERROR + held / 2.0;
            outn = vcmo + CM_ERROR - held / 2.0;
        end

        // In hold the flipped units' bottom plates sit at the outputs and
        // the others' at VCMO; the next sample starts from their mean.
        if (holding) begin
            bottom_p = vcmo + (outp - vcmo) * flipped / 4.0;
            bottom_n = vcmo + (outn - vcmo) * flipped / 4.0;
        end
    endtask

    // The sampling network flips U0 always, U1 while FB1 is high and U2 and
    // U3 while FB23 is high, and the held output is the sampled charge over
    // the flipped capacitance. The sequencer never sets FB23 without FB1.
    task automatic select_gain();
        if ((fb1 ^ fb23) === 1'bx) $fatal(1, "sampler: FB1 FB23 are %b%b at a hold", fb1, fb23);
        flipped = 1 + fb1 + 2 * fb23;
        case (flipped)
            4: begin loop_centre = LOOP_G1; tau = TAU_G1; slew = SLEW_G1; ota_noise = OTA_NOISE_G1; end
            2: begin loop_centre = LOOP_G2; tau = TAU_G2; slew = SLEW_G2; ota_noise = OTA_NOISE_G2; end
            1: begin loop_centre = LOOP_G4; tau = TAU_G4; slew = SLEW_G4; ota_noise = OTA_NOISE_G4; end
            default: $fatal(1, "sampler: FB1 low with FB23 high flips %0d units, which the model cannot hold", flipped);
        endcase
        gain = 4.0 / flipped;
    endtask

    initial begin
        bottom_p = inp;
        bottom_n = inn;
        last_inp = inp;
        last_inn = inn;
        grid_inp = inp;
        grid_inn = inn;
        held = 0.0;
        target = 0.0;
        sampled = 0.0;
        outp = vcmo;
        outn = vcmo;
    end

    always #(STEP * 1.0e9) advance(1'b1);

    // sample at ph1e, hold at ph2; a stopped clock generator rests in ph1
    always @(negedge clk) begin
        if (clk_en && !pd) begin
            #(SAMPLE_DELAY * 1.0e9);
            advance(1'b0);
            sampled = bottom_p - bottom_n + KTC_NOISE * normal();
            tracking = 1'b0;
            #((HOLD_DELAY - SAMPLE_DELAY) * 1.0e9);
            advance(1'b0);
            select_gain();
            target = static_value(gain * sampled + OFFSET) + ota_noise * normal();
            held = 0.0;
            holding = 1'b1;
            advance(1'b0);
        end
    end

    // ph1 shorts the outputs and reconnects the inputs
    always @(posedge clk or posedge pd) begin
        advance(1'b0);
        holding = 1'b0;
        tracking = 1'b1;
        held = 0.0;
        advance(1'b0);
    end

endmodule
