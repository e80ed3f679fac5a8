`timescale 1ns / 1ps

module logic_bench #(
    parameter int BIAS_CYCLES = 1,
    parameter int SETTLE_CYCLES = 1
);

    localparam real PERIOD = 200.0;
    localparam real HALF = PERIOD / 2.0;
    localparam real VCMO = 0.6;
    localparam int CASES = 35;

    // The model's amplifier and loops. The time constants are shorter than
    // the circuit's, so that every hold has settled far below the check's
    // margin when it is read.
    localparam real LOOP_G1 = 300.0;
    localparam real LOOP_G2 = 145.0;
    localparam real LOOP_G4 = 72.0;
    localparam real LOOP_CURVE = -0.35;
    localparam real LOOP_QUARTIC = -0.82;
    localparam real TAU = 2.0e-9;
    localparam real SLEW = 50.0e6;

    // state codes of the wake-up sequence
    localparam logic [2:0] OFF = 3'b000;
    localparam logic [2:0] BIAS = 3'b001;
    localparam logic [2:0] RESET = 3'b011;
    localparam logic [2:0] SETTLE = 3'b111;
    localparam logic [2:0] READY = 3'b110;

    // rising CLK edges from release to the READY state; READY rises at the next fall
    localparam int READY_EDGE = 4 + BIAS_CYCLES + SETTLE_CYCLES;

    real inp;
    real inn;
    real vcmo = VCMO;
    logic clk = 1'b1;
    logic pd = 1'b0;
    logic gain1 = 1'b0;
    logic gain0 = 1'b0;
    real outp;
    real outn;
    logic ready;

    sampler #(
        .LOOP_G1(LOOP_G1),
        .LOOP_G2(LOOP_G2),
        .LOOP_G4(LOOP_G4),
        .LOOP_CURVE(LOOP_CURVE),
        .LOOP_QUARTIC(LOOP_QUARTIC),
        .TAU_G1(TAU),
        .TAU_G2(TAU),
        .TAU_G4(TAU),
        .SLEW_G1(SLEW),
        .SLEW_G2(SLEW),
        .SLEW_G4(SLEW),
        .BIAS_CYCLES(BIAS_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) dut (.*);

    string case_name = "start";
    int failures = 0;
    int cases_started = 0;
    int cases_done = 0;
    int held_checks = 0;
    int power_downs = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s at %0.3f ns: %s", case_name, $realtime, message);
    endtask

    // Each clock edge waits one #0 into its time step, so that a case which
    // moves PD in the same time step does so before the edge. The clock rises
    // at multiples of PERIOD, and a stopped clock keeps to that grid.
    logic running = 1'b1;
    always begin
        #(HALF);
        #0;
        if (running) clk = ~clk;
    end

    // expected sequence: edges counts the rising CLK edges since release
    int edges = 0;
    logic expect_ready = 1'b0;
    logic forced = 1'b0;
    logic [2:0] forced_code;
    int restart_edge;

    // expected FB1 and FB23: gain 1 in power-down, and GAIN decoded at each
    // edge of the gated clock, the third rising edge after release onwards
    logic [1:0] expect_feedback = 2'b11;

    function automatic logic [1:0] decoded(input logic high, input logic low);
        return {~high, ~high & ~low};
    endfunction

    // hold gain of FB1 FB23: 4 units flip at gain 1, 2 at gain 2, 1 at gain 4
    function automatic int gain_of(input logic [1:0] feedback);
        case (feedback)
            2'b11: return 1;
            2'b10: return 2;
            2'b00: return 4;
            default: return 0;
        endcase
    endfunction

    // Sixteen levels over full scale in bit-reversed order, so that each
    // sample is far from the last. The input's full scale is 1 V over the
    // gain, so the input moves a quarter into each sample phase, once the
    // gain of the next hold is loaded, and half a model step off its grid.
    int level_index = 0;
    real levels[16] = '{-0.5, 0.0333, -0.2333, 0.3, -0.3667, 0.1667, -0.1, 0.4333,
                        -0.4333, 0.1, -0.1667, 0.3667, -0.3, 0.2333, -0.0333, 0.5};
    initial begin
        inp = VCMO + levels[0] / 2.0;
        inn = VCMO - levels[0] / 2.0;
    end
    always @(posedge clk) begin
        #(HALF / 2.0 + 0.05);
        level_index = (level_index + 1) % 16;
        inp = VCMO + levels[level_index] / (2.0 * gain_of(expect_feedback));
        inn = VCMO - levels[level_index] / (2.0 * gain_of(expect_feedback));
    end

    always @(posedge pd) begin
        edges = 0;
        expect_ready = 1'b0;
        forced = 1'b0;
        expect_feedback = 2'b11;
        power_downs++;
    end

    always @(posedge clk) begin
        if (pd === 1'b0) begin
            edges++;
            if (edges >= 3) expect_feedback = decoded(gain1, gain0);
        end
    end

    function automatic logic [2:0] code_after(input int count);
        if (count < 3) return OFF;
        if (count < 3 + BIAS_CYCLES) return BIAS;
        if (count == 3 + BIAS_CYCLES) return RESET;
        if (count < READY_EDGE) return SETTLE;
        return READY;
    endfunction

    // A forced code holds until the next edge of the gated clock (the third
    // after release at the earliest), which must take it to OFF. The sequence
    // then runs on as if that edge were the second after release.
    function automatic logic [2:0] expected_state();
        if (pd !== 1'b0) return OFF;
        if (forced && edges < restart_edge) return forced_code;
        return code_after(forced ? edges - restart_edge + 2 : edges);
    endfunction

    always @(negedge clk) if (pd === 1'b0 && expected_state() == READY) expect_ready = 1'b1;

    task automatic check_sequencer();
        logic [2:0] state;
        state = expected_state();
        if (dut.control.state !== state)
            fail($sformatf("state is %b, expected %b", dut.control.state, state));
        if (dut.bias_en !== ~pd) fail($sformatf("bias_en is %b with PD %b", dut.bias_en, pd));
        if (dut.clk_en !== state[1]) fail($sformatf("clk_en is %b, expected %b", dut.clk_en, state[1]));
        if (dut.cmfb_rst !== ~state[2])
            fail($sformatf("cmfb_rst is %b, expected %b", dut.cmfb_rst, ~state[2]));
        if (ready !== expect_ready) fail($sformatf("READY is %b, expected %b", ready, expect_ready));
        if ({dut.control.fb1, dut.control.fb23} !== expect_feedback)
            fail($sformatf("FB1 FB23 are %b%b with GAIN %b%b, expected %b", dut.control.fb1,
                           dut.control.fb23, gain1, gain0, expect_feedback));
    endtask

    task automatic check_outputs_at_vcmo();
        if (outp != vcmo || outn != vcmo)
            fail($sformatf("outputs at %0.6f and %0.6f V in power-down, not at VCMO", outp, outn));
    endtask

    // The held value is G times the sample, less the static error. The loop
    // gain T falls from its value at zero output with the output v, so the
    // error is at most |v|/(1 + T(v)), 1.9 mV at 0.5 V and gain 1 and 7.9 mV
    // at gain 4.
    // The 10 uV is far above what is left 88 ns into the hold: 40 time
    // constants after a 20 ns slew.
    real sample;
    int sample_gain;
    int held_at_gain[5];
    task automatic check_held(input string when);
        real ideal;
        real size;
        real centre;
        real error;
        real limit;
        if (sample_gain == 0) begin
            fail($sformatf("FB1 FB23 %b at the sample, no gain", expect_feedback));
            return;
        end
        centre = (sample_gain == 1) ? LOOP_G1 : (sample_gain == 2) ? LOOP_G2 : LOOP_G4;
        ideal = sample_gain * sample;
        size = ideal < 0.0 ? -ideal : ideal;
        error = (outp - outn) - ideal;
        limit = size / (1.0 + centre * (1.0 + size * size * (LOOP_CURVE + size * size * LOOP_QUARTIC)))
            + 10.0e-6;
        held_checks++;
        held_at_gain[sample_gain]++;
        if (error > limit || error < -limit)
            fail($sformatf("held %0.6f V %s at gain %0d, sampled %0.6f V, limit %0.6f V",
                           outp - outn, when, sample_gain, sample, limit));
    endtask

    // each change, checked once it has settled
    always @(dut.control.state, dut.bias_en, dut.clk_en, dut.cmfb_rst, ready, pd, edges,
             expect_ready, forced, dut.control.fb1, dut.control.fb23, expect_feedback) begin
        #0.001;
        check_sequencer();
    end

    // and every 50 ns, off the grid on which cases act
    initial begin
        #25;
        forever begin
            check_sequencer();
            if (pd === 1'b1) check_outputs_at_vcmo();
            #50;
        end
    end

    always @(posedge pd) begin
        #0.001;
        if (ready !== 1'b0) fail("READY not low at once in power-down");
        if (dut.bias_en !== 1'b0) fail("bias_en not low at once in power-down");
        if ({dut.control.fb1, dut.control.fb23} !== 2'b11) fail("gain not 1 at once in power-down");
        check_outputs_at_vcmo();
    end

    // the gain moves only with a rising CLK edge or with PD, never in a hold
    always @(dut.control.fb1, dut.control.fb23) begin
        if (pd === 1'b0 && clk !== 1'b1)
            fail($sformatf("FB1 FB23 changed to %b%b with CLK %b", dut.control.fb1, dut.control.fb23,
                           clk));
    end

    // held value near the end of each hold while READY is expected
    always @(negedge clk) begin
        int downs;
        sample = inp - inn;
        sample_gain = gain_of(expect_feedback);
        downs = power_downs;
        #(HALF - 10.0);
        if (clk === 1'b0 && pd === 1'b0 && power_downs == downs && expect_ready)
            check_held("at the end of the hold");
    end

    real ready_rise = -1.0;
    always @(posedge ready) ready_rise = $realtime;
    always @(posedge pd) ready_rise = -1.0;

    task automatic check_ready_time(input real expected);
        if (ready_rise < 0.0)
            fail($sformatf("READY never rose, expected at %0.3f ns", expected));
        else if (ready_rise > expected + 0.001 || ready_rise < expected - 0.001)
            fail($sformatf("READY rose at %0.3f ns, expected at %0.3f ns", ready_rise, expected));
    endtask

    // case frame
    task automatic begin_case(input string name);
        case_name = name;
        cases_started++;
        held_checks = 0;
        running = 1'b1;
        pd = 1'b1;
        #(2.0 * PERIOD);
    endtask

    task automatic end_case(input int least_held_checks);
        if (held_checks < least_held_checks)
            fail($sformatf("%0d held values checked, expected at least %0d", held_checks,
                           least_held_checks));
        cases_done++;
    endtask

    // the first rising edge after a release at the current time, or at it
    // when PD has already fallen within this time step
    function automatic real next_rise(input bit counts_now);
        real now;
        real rise;
        now = $realtime;
        rise = $ceil(now / PERIOD - 1.0e-9) * PERIOD;
        if (rise < now + 0.0005 && !counts_now) rise = rise + PERIOD;
        return rise;
    endfunction

    function automatic real ready_time(input real first_rise);
        return first_rise + (READY_EDGE - 1) * PERIOD + HALF;
    endfunction

    // a wake-up from release, then four held values
    task automatic run_to_ready(input real expected);
        #((expected > $realtime ? expected - $realtime : 0.0) + 4.0 * PERIOD);
        check_ready_time(expected);
        if (ready !== 1'b1) fail("READY not high after the wake-up");
    endtask

    task automatic release_after_rise(output real expected);
        @(posedge clk);
        #1;
        pd = 1'b0;
        expected = ready_time(next_rise(1'b0));
    endtask

    task automatic wake_case(input string name, input int phase);
        real expected;
        begin_case(name);
        case (phase)
            0: begin @(posedge clk); #1; end
            1: begin @(posedge clk); #(HALF / 2.0); end
            2: begin @(negedge clk); #1; end
            3: begin @(negedge clk); #(HALF / 2.0); end
            4: begin @(negedge clk); #(HALF); end
            5: begin @(posedge clk); #0; end
            6: begin @(posedge clk); #(HALF); end
            7: begin @(negedge clk); #0; end
        endcase
        pd = 1'b0;
        expected = ready_time(next_rise(phase == 4 || phase == 6));
        run_to_ready(expected);
        end_case(4);
    endtask

    // PD raised delay after rising edge edge_count, then a second wake-up;
    // a pulse shorter than a phase is released at once
    task automatic power_down_case(input string name, input int edge_count, input real delay,
                                   input real pulse);
        real expected;
        begin_case(name);
        release_after_rise(expected);
        wait (edges >= edge_count);
        #(delay);
        pd = 1'b1;
        if (pulse > 0.0) begin
            #(pulse);
            pd = 1'b0;
            expected = ready_time(next_rise(1'b0));
        end else begin
            #(3.0 * PERIOD);
            release_after_rise(expected);
        end
        run_to_ready(expected);
        end_case(4);
    endtask

    // The clock stops high after rising edge edge_count, or low after the fall
    // that follows it. Callers restart it five periods later, so that it keeps
    // to its grid.
    task automatic stop_clock(input int edge_count, input bit high);
        wait (edges >= edge_count);
        if (!high) @(negedge clk);
        #1;
        running = 1'b0;
    endtask

    task automatic stop_case(input string name, input int edge_count, input bit high);
        real expected;
        real stopped;
        begin_case(name);
        release_after_rise(expected);
        stop_clock(edge_count, high);
        stopped = $realtime;
        #(2.0 * PERIOD);
        if (!high && expect_ready) check_held("with the clock stopped low");
        #(3.0 * PERIOD);
        if (edges != edge_count) fail("rising edges counted while the clock was stopped");
        if (!high && expect_ready) check_held("with the clock stopped low");
        running = 1'b1;
        run_to_ready(expected < stopped ? expected : expected + 5.0 * PERIOD);
        end_case(4);
    endtask

    // PD raised and released while the clock is stopped, then a restart
    task automatic stop_power_down_case(input string name, input int edge_count, input bit high);
        real expected;
        begin_case(name);
        release_after_rise(expected);
        stop_clock(edge_count, high);
        #(2.0 * PERIOD);
        pd = 1'b1;
        #(PERIOD);
        pd = 1'b0;
        #(2.0 * PERIOD);
        if (edges != 0) fail("rising edges counted while the clock was stopped");
        running = 1'b1;
        expected = ready_time(next_rise(1'b0));
        run_to_ready(expected);
        end_case(4);
    endtask

    // an unused code forced into the state register with PD low, in the
    // synchroniser's wait (gate closed) or in BIAS (gate open)
    task automatic unused_code_case(input string name, input logic [2:0] code, input bit gate_open);
        real expected;
        begin_case(name);
        release_after_rise(expected);
        wait (edges >= (gate_open ? 3 : 1));
        #(HALF + HALF / 2.0);
        forced_code = code;
        force dut.control.state = forced_code;
        release dut.control.state;
        restart_edge = (edges + 1 > 3) ? edges + 1 : 3;
        forced = 1'b1;
        run_to_ready(expected + (restart_edge - 2) * PERIOD);
        end_case(4);
    endtask

    // GAIN set a quarter into a hold; the hold keeps its gain to the end
    task automatic set_gain_in_hold(input logic [1:0] code);
        logic [1:0] held_code;
        @(negedge clk);
        held_code = {dut.control.fb1, dut.control.fb23};
        #(HALF / 4.0);
        {gain1, gain0} = code;
        #(HALF / 2.0);
        if ({dut.control.fb1, dut.control.fb23} !== held_code)
            fail($sformatf("GAIN %b moved FB1 FB23 in a hold", code));
    endtask

    // each code set in a hold, then held over two periods
    task automatic gain_codes_case(input string name);
        real expected;
        logic [1:0] codes[9] = '{2'b01, 2'b10, 2'b11, 2'b00, 2'b11, 2'b01, 2'b10, 2'b01, 2'b00};
        foreach (held_at_gain[gain]) held_at_gain[gain] = 0;
        begin_case(name);
        {gain1, gain0} = 2'b00;
        release_after_rise(expected);
        run_to_ready(expected);
        foreach (codes[i]) begin
            set_gain_in_hold(codes[i]);
            @(posedge clk);
            #1;
            if ({dut.control.fb1, dut.control.fb23} !== decoded(codes[i][1], codes[i][0]))
                fail($sformatf("GAIN %b gave FB1 FB23 %b%b after the next rising edge", codes[i],
                               dut.control.fb1, dut.control.fb23));
            #(PERIOD);
        end
        #(4.0 * PERIOD);
        foreach (held_at_gain[gain])
            if ((gain == 1 || gain == 2 || gain == 4) && held_at_gain[gain] < 4)
                fail($sformatf("%0d held values checked at gain %0d, expected at least 4",
                               held_at_gain[gain], gain));
        end_case(8);
    endtask

    // PD in a hold at gain 4 gives gain 1 at once and keeps it, whatever
    // GAIN does, until the first gated edge of the next wake-up loads GAIN
    task automatic gain_power_down_case(input string name);
        real expected;
        begin_case(name);
        {gain1, gain0} = 2'b10;
        release_after_rise(expected);
        run_to_ready(expected);
        @(negedge clk);
        #(HALF / 2.0);
        pd = 1'b1;
        #(PERIOD);
        {gain1, gain0} = 2'b11;
        #(PERIOD);
        {gain1, gain0} = 2'b01;
        #(PERIOD);
        release_after_rise(expected);
        wait (edges >= 2);
        #(HALF / 2.0);
        if ({dut.control.fb1, dut.control.fb23} !== 2'b11)
            fail("gain not 1 before the first gated edge after release");
        wait (edges >= 3);
        #1;
        if ({dut.control.fb1, dut.control.fb23} !== 2'b10)
            fail("GAIN 01 not loaded at the first gated edge after release");
        set_gain_in_hold(2'b00);
        run_to_ready(expected);
        end_case(4);
    endtask

    // a GAIN change while the clock is stopped low waits for its restart
    task automatic gain_stopped_case(input string name);
        real expected;
        int count;
        begin_case(name);
        {gain1, gain0} = 2'b00;
        release_after_rise(expected);
        run_to_ready(expected);
        count = edges;
        stop_clock(count, 1'b0);
        #(PERIOD);
        {gain1, gain0} = 2'b10;
        #(3.0 * PERIOD);
        if ({dut.control.fb1, dut.control.fb23} !== 2'b11) fail("GAIN loaded while the clock was stopped");
        {gain1, gain0} = 2'b00;
        #(PERIOD);
        {gain1, gain0} = 2'b01;
        running = 1'b1;
        @(posedge clk);
        #1;
        if ({dut.control.fb1, dut.control.fb23} !== 2'b10)
            fail("GAIN 01 not loaded at the first rising edge after the restart");
        set_gain_in_hold(2'b00);
        #(5.0 * PERIOD);
        end_case(4);
    endtask

    task automatic report();
        if (cases_done != CASES || cases_started != CASES)
            fail($sformatf("%0d of %0d cases ran to their end", cases_done, CASES));
        $display("failures = %0d", failures);
        $finish(0);
    endtask

    // time limit, about twice the longest case for every case
    initial begin
        #(CASES * (4 * READY_EDGE + 20) * PERIOD);
        fail("time limit reached");
        report();
    end

    initial begin
        #0;
        pd = 1'b1;

        // release in each phase of the clock
        wake_case("wake_after_rise", 0);
        wake_case("wake_mid_high", 1);
        wake_case("wake_after_fall", 2);
        wake_case("wake_mid_low", 3);
        wake_case("wake_at_rise_pd_first", 4);
        wake_case("wake_at_rise_clock_first", 5);
        wake_case("wake_at_fall_pd_first", 6);
        wake_case("wake_at_fall_clock_first", 7);

        // power-down in each state
        power_down_case("pd_in_off", 1, PERIOD * 0.75, 0.0);
        power_down_case("pd_in_bias", 3, PERIOD * 0.75, 0.0);
        power_down_case("pd_in_reset", 3 + BIAS_CYCLES, PERIOD * 0.75, 0.0);
        power_down_case("pd_in_settle", 4 + BIAS_CYCLES, PERIOD * 0.75, 0.0);
        power_down_case("pd_in_ready_state", READY_EDGE, PERIOD * 0.25, 0.0);
        power_down_case("pd_ready_in_hold", READY_EDGE + 1, PERIOD * 0.75, 0.0);
        power_down_case("pd_ready_in_track", READY_EDGE + 2, PERIOD * 0.25, 0.0);
        power_down_case("pd_ready_short_pulse", READY_EDGE + 2, PERIOD * 0.25, 20.0);

        // stopped clock
        stop_case("stop_high_in_synchroniser", 2, 1'b1);
        stop_case("stop_low_in_off", 1, 1'b0);
        stop_case("stop_high_in_reset", 3 + BIAS_CYCLES, 1'b1);
        stop_case("stop_low_in_settle", 4 + BIAS_CYCLES, 1'b0);
        stop_case("stop_high_ready", READY_EDGE + 1, 1'b1);
        stop_case("stop_low_ready", READY_EDGE + 1, 1'b0);
        stop_power_down_case("stop_high_pd_in_reset", 3 + BIAS_CYCLES, 1'b1);
        stop_power_down_case("stop_low_pd_in_bias", 3, 1'b0);
        stop_power_down_case("stop_high_pd_ready", READY_EDGE + 1, 1'b1);
        stop_power_down_case("stop_low_pd_ready", READY_EDGE + 1, 1'b0);

        // unused state codes
        unused_code_case("unused_010_gate_closed", 3'b010, 1'b0);
        unused_code_case("unused_100_gate_closed", 3'b100, 1'b0);
        unused_code_case("unused_101_gate_closed", 3'b101, 1'b0);
        unused_code_case("unused_010_gate_open", 3'b010, 1'b1);
        unused_code_case("unused_100_gate_open", 3'b100, 1'b1);
        unused_code_case("unused_101_gate_open", 3'b101, 1'b1);

        // hold gain
        gain_codes_case("gain_codes");
        gain_power_down_case("gain_power_down");
        gain_stopped_case("gain_stopped_low");

        report();
    end

endmodule
