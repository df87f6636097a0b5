// Raven-Gauge logic testbench

`timescale 1ns / 1ps

module rg_logic_tb;

    localparam real PERIOD = 125.0;
    localparam int LAST_NORMAL = 2047;
    localparam int LAST_FAST = 128;
    localparam int LATENCY = 3;
    localparam int MAX_CYCLES = 3 * (34 + LAST_NORMAL + 1 + LATENCY) + 1;
    localparam int NONE = -1;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        fast = 1'b0;
    logic [1:0]  sel = 2'd0;
    logic        trip;
    logic        rst1, rst2, smp, drv, selr, selx, rstr, clr, fastq, ramp_clock;
    logic [10:0] code;
    logic        ovf, under, done;

    rg_logic dut (
        .clk, .rst_n, .start, .fast, .sel, .trip,
        .rst1, .rst2, .smp, .drv, .selr, .selx, .rstr, .clr, .fastq, .ramp_clock,
        .code, .ovf, .under, .done
    );

    // clock
    always #(PERIOD / 2) clk = ~clk;

    // tallies
    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    // Behavioural comparator: the SR latch sets a chosen time after the start
    // of RAMP, or just after a chosen falling edge of the ramp clock (the
    // decisions, counted from 0), and clears on clr, or the output is stuck high.
    int  trip_cycle [0:2];
    real trip_offset [0:2];
    bit  trip_stuck = 1'b0;
    bit  by_decision = 1'b0;
    int  trip_decision [0:2];
    logic trip_latch = 1'b0;
    int  ramp_phase;
    real trip_delay;

    assign trip = trip_stuck | trip_latch;

    initial begin
        forever begin
            @(negedge rstr);
            if (rst_n) begin
                ramp_phase = selx ? 2 : (selr ? 1 : 0);
                if (by_decision && trip_decision[ramp_phase] != NONE) begin
                    fork
                        begin
                            repeat (trip_decision[ramp_phase] + 1) @(negedge ramp_clock);
                            #5 trip_latch = 1'b1;
                        end
                        @(posedge rstr);
                        @(negedge rst_n);
                    join_any
                    disable fork;
                end else if (!by_decision && trip_cycle[ramp_phase] != NONE) begin
                    trip_delay = trip_cycle[ramp_phase] * PERIOD + trip_offset[ramp_phase];
                    fork
                        #(trip_delay) trip_latch = 1'b1;
                        @(posedge rstr);
                        @(negedge rst_n);
                    join_any
                    disable fork;
                end
            end
        end
    end

    always @(posedge clr or negedge rst_n)
        trip_latch <= 1'b0;

    // observed and expected controls, one vector a cycle
    typedef logic [9:0] controls_t;

    function automatic controls_t observed();
        return {rst1, rst2, smp, drv, selr, selx, rstr, clr, fastq, done};
    endfunction

    function automatic string show(input controls_t value);
        return $sformatf("rst1=%b rst2=%b smp=%b drv=%b selr=%b selx=%b rstr=%b clr=%b fastq=%b done=%b",
                         value[9], value[8], value[7], value[6], value[5], value[4],
                         value[3], value[2], value[1], value[0]);
    endfunction

    function automatic controls_t idle(input bit fast_level, input bit done_level);
        return {1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1, fast_level, done_level};
    endfunction

    // expected controls at cycle step of a phase
    function automatic controls_t expected(input int phase, input int step, input bit fast_level);
        logic r1, r2, s, d, rr, c;
        if (step < 16) begin
            {r1, r2, s, d, rr, c} = {step < 6, step < 14, 1'b1, 1'b0, 1'b1, 1'b1};
        end else if (step < 32) begin
            {r1, r2, s, d, rr, c} = 6'b001111;
        end else if (step == 32) begin
            {r1, r2, s, d, rr, c} = 6'b000111;
        end else if (step == 33) begin
            {r1, r2, s, d, rr, c} = 6'b100111;
        end else begin
            {r1, r2, s, d, rr, c} = 6'b100000;
        end
        return {r1, r2, s, d, phase == 1, phase == 2, rr, c, fast_level, 1'b0};
    endfunction

    // expected results of one conversion
    int  code_expected [0:2];
    bit  ovf_expected [0:2];
    bit  under_expected [0:2];
    int  ramp_cycles [0:2];

    task automatic plan_results(input bit fast_level);
        int last, seen;
        last = fast_level ? LAST_FAST : LAST_NORMAL;
        for (int phase = 0; phase < 3; phase++) begin
            if (trip_stuck) begin
                code_expected[phase] = 0;
                ovf_expected[phase] = 1'b0;
                under_expected[phase] = 1'b1;
                ramp_cycles[phase] = 1;
            end else if (trip_cycle[phase] == NONE) begin
                code_expected[phase] = last;
                ovf_expected[phase] = 1'b1;
                under_expected[phase] = 1'b0;
                ramp_cycles[phase] = last + 1 + LATENCY;
            end else begin
                // The first decision falls in cycle 1 of RAMP, so a trip in
                // cycle n is decision n - 1, and a trip before it counts 0.
                seen = $rtoi((trip_cycle[phase] * PERIOD + trip_offset[phase]) / PERIOD);
                if (seen > last + 1) begin
                    code_expected[phase] = last;
                    ovf_expected[phase] = 1'b1;
                    under_expected[phase] = 1'b0;
                    ramp_cycles[phase] = last + 1 + LATENCY;
                end else begin
                    code_expected[phase] = (seen == 0) ? 0 : seen - 1;
                    ovf_expected[phase] = 1'b0;
                    under_expected[phase] = (seen <= 1);
                    ramp_cycles[phase] = seen + LATENCY;
                end
            end
        end
    endtask

    // read port against the expected results
    task automatic check_results(input string name);
        for (int phase = 0; phase < 3; phase++) begin
            sel = phase[1:0];
            #1;
            check(code == code_expected[phase] && ovf == ovf_expected[phase]
                  && under == under_expected[phase],
                  $sformatf("%s: SEL=%0d code=%0d ovf=%b under=%b (expected %0d %b %b)",
                            name, phase, code, ovf, under, code_expected[phase],
                            ovf_expected[phase], under_expected[phase]));
        end
        sel = 2'd3;
        #1;
        check(code == 0 && ovf == (ovf_expected[0] | ovf_expected[1] | ovf_expected[2])
              && under == (under_expected[0] | under_expected[1] | under_expected[2]),
              $sformatf("%s: SEL=3 code=%0d ovf=%b under=%b", name, code, ovf, under));
        sel = 2'd0;
    endtask

    // ramp clock pulses, one a RAMP cycle and none outside
    int ramp_clock_pulses = 0;

    always @(posedge ramp_clock)
        ramp_clock_pulses++;

    // switch edges of one phase against the sequence table
    controls_t trace [0:MAX_CYCLES];

    function automatic string edges(input int first, input int last_index, input int origin);
        string names [0:9];
        string text;
        names = '{"rst1", "rst2", "smp", "drv", "selr", "selx", "rstr", "clr", "fastq", "done"};
        text = "";
        for (int index = first; index <= last_index; index++)
            for (int bit_index = 9; bit_index >= 0; bit_index--)
                if (trace[index][bit_index] != trace[index - 1][bit_index])
                    text = {text, $sformatf(" %s%s@%0d", names[9 - bit_index],
                                            trace[index][bit_index] ? "+" : "-", index - origin)};
        return text;
    endfunction

    task automatic check_sequence(input string name, input int total);
        int origin;
        string found, wanted, boundary;
        string phase_names [0:2];
        phase_names = '{"Z", "R", "X"};
        origin = 0;
        for (int phase = 0; phase < 3; phase++) begin
            found = edges(origin + 1, origin + 33 + ramp_cycles[phase], origin);
            wanted = " rst1-@6 rst2-@14 drv+@16 smp-@32 rst1+@33 drv-@34 rstr-@34 clr-@34";
            check(found == wanted,
                  $sformatf("%s: phase %s switch edges%s", name, phase_names[phase], found));
            origin += 34 + ramp_cycles[phase];
            found = edges(origin, origin, origin);
            case (phase)
                0: boundary = " rst2+@0 smp+@0 selr+@0 rstr+@0 clr+@0";
                1: boundary = " rst2+@0 smp+@0 selr-@0 selx+@0 rstr+@0 clr+@0";
                default: boundary = " rst2+@0 smp+@0 selx-@0 rstr+@0 clr+@0 done+@0";
            endcase
            check(found == boundary,
                  $sformatf("%s: end of phase %s edges%s", name, phase_names[phase], found));
        end
        check(origin == total, $sformatf("%s: conversion of %0d cycles", name, total));
    endtask

    // One conversion, checked cycle by cycle. START rises mid-cycle, so it is
    // first seen at the next edge and ARM starts two edges later.
    task automatic convert(input string name, input bit fast_level, input int toggle_fast_at,
                           input int start_pulse_at, input bit release_start);
        int total, index, phase, step, mismatches, ramps;
        controls_t want, got;

        plan_results(fast_level);
        total = 0;
        for (phase = 0; phase < 3; phase++)
            total += 34 + ramp_cycles[phase];
        $display("---- %s: %0d cycles expected, RAMP %0d %0d %0d cycles", name, total + 1,
                 ramp_cycles[0], ramp_cycles[1], ramp_cycles[2]);

        start = 1'b0;
        repeat (4) @(posedge clk);
        fast = fast_level;
        ramp_clock_pulses = 0;
        #37 start = 1'b1;
        @(posedge clk);
        @(posedge clk);

        mismatches = 0;
        for (index = 0; index <= total; index++) begin
            @(posedge clk);
            #1;
            got = observed();
            trace[index] = got;
            if (index == total) begin
                want = idle(fast_level, 1'b1);
            end else begin
                phase = 0;
                step = index;
                while (step >= 34 + ramp_cycles[phase]) begin
                    step -= 34 + ramp_cycles[phase];
                    phase++;
                end
                want = expected(phase, step, fast_level);
            end
            if (got !== want) begin
                mismatches++;
                if (mismatches <= 5)
                    $display("  cycle %0d: got %s\n  cycle %0d: want %s", index, show(got),
                             index, show(want));
            end
            if (index == toggle_fast_at)
                #20 fast = ~fast;
            if (index == start_pulse_at)
                #20 start = 1'b0;
            if (index == start_pulse_at + 5)
                #20 start = 1'b1;
        end
        check(mismatches == 0, $sformatf("%s: every cycle matches the sequence table (%0d mismatches)",
                                         name, mismatches));
        check(ramp_clock_pulses == ramp_cycles[0] + ramp_cycles[1] + ramp_cycles[2],
              $sformatf("%s: %0d ramp clock pulses for %0d RAMP cycles", name, ramp_clock_pulses,
                        ramp_cycles[0] + ramp_cycles[1] + ramp_cycles[2]));
        check_sequence(name, total);
        check_results(name);

        // nothing more may start while START stays high
        if (!release_start) begin
            ramps = 0;
            mismatches = 0;
            for (index = 0; index < 2 * total + 100; index++) begin
                @(posedge clk);
                #1;
                if (!rstr)
                    ramps++;
                if (observed() !== idle(fast_level, 1'b1))
                    mismatches++;
            end
            check(ramps == 0 && mismatches == 0 && done,
                  $sformatf("%s: START held high, %0d further cycles idle with DONE high (%0d RAMP cycles, %0d changes)",
                            name, 2 * total + 100, ramps, mismatches));
            check_results({name, " after holding START"});
        end
        start = 1'b0;
        fast = 1'b0;
    endtask

    task automatic plan(input int z_cycle, input real z_offset, input int r_cycle, input real r_offset,
                        input int x_cycle, input real x_offset);
        trip_cycle = '{z_cycle, r_cycle, x_cycle};
        trip_offset = '{z_offset, r_offset, x_offset};
        trip_stuck = 1'b0;
    endtask

    // count unknown output bits
    function automatic int unknown_outputs();
        logic [22:0] outputs;
        int count;
        outputs = {rst1, rst2, smp, drv, selr, selx, rstr, clr, fastq, code, ovf, under, done};
        count = 0;
        for (int index = 0; index < 23; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                count++;
        return count;
    endfunction

    int unknown;
    int ramp_falls;

    initial begin
        plan(NONE, 0.0, NONE, 0.0, NONE, 0.0);

        // reset with every input driven
        $display("---- reset");
        repeat (3) @(posedge clk);
        #1;
        unknown = unknown_outputs();
        $display("reset: %0d unknown output bits in reset", unknown);
        check(unknown == 0, "reset: no output is X or Z in reset");
        check(observed() === idle(1'b0, 1'b0), $sformatf("reset: idle controls %s", show(observed())));
        #40 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        unknown = unknown_outputs();
        $display("reset: %0d unknown output bits after release", unknown);
        check(unknown == 0, "reset: no output is X or Z after release");
        check(observed() === idle(1'b0, 1'b0) && code === 11'd0 && ovf === 1'b0 && under === 1'b0,
              "reset: idle controls and cleared results after release");

        // normal conversion with early exit
        plan(100, 40.0, 1315, 40.0, 700, 40.0);
        convert("normal", 1'b0, NONE, NONE, 1'b1);

        // trips a fraction of a ns either side of an edge
        plan(60, PERIOD - 0.3, 61, PERIOD + 0.3, 100, 0.3);
        convert("edge", 1'b1, NONE, NONE, 1'b1);

        // no trip in R, trip at the last decision in X, normal mode
        plan(90, 40.0, NONE, 0.0, 2048, 40.0);
        convert("overflow normal", 1'b0, NONE, NONE, 1'b1);

        // no trip at all, fast-test
        plan(NONE, 0.0, NONE, 0.0, NONE, 0.0);
        convert("overflow fast", 1'b1, NONE, NONE, 1'b1);

        // last fast count, one past it, a trip already high at the release
        plan(129, 40.0, 130, 40.0, 0, 40.0);
        convert("fast limits", 1'b1, NONE, NONE, 1'b1);

        // counter start: the first decision after the release counts 0 with
        // UNDER, the second counts 1, the last fast decision counts 128
        plan(1, 67.5, 2, 67.5, 129, 67.5);
        trip_decision = '{0, 1, 128};
        by_decision = 1'b1;
        convert("counter start", 1'b1, NONE, NONE, 1'b1);
        by_decision = 1'b0;

        // comparator stuck high
        plan(NONE, 0.0, NONE, 0.0, NONE, 0.0);
        trip_stuck = 1'b1;
        convert("trip stuck high", 1'b1, NONE, NONE, 1'b1);
        trip_stuck = 1'b0;

        // START pulsed again in R's RAMP
        plan(20, 40.0, 50, 40.0, 30, 40.0);
        convert("start while busy", 1'b1, NONE, 34 + 23 + 34 + 10, 1'b1);

        // START held high past DONE
        plan(12, 40.0, 45, 40.0, 33, 40.0);
        convert("start held", 1'b1, NONE, NONE, 1'b0);

        // FAST toggled in the conversion, both ways
        plan(NONE, 0.0, 70, 40.0, NONE, 0.0);
        convert("fast toggled low", 1'b1, 20, NONE, 1'b1);
        plan(40, 40.0, 300, 40.0, 150, 40.0);
        convert("fast toggled high", 1'b0, 20, NONE, 1'b1);

        // reset in the RAMP of R
        $display("---- reset mid-conversion");
        plan(15, 40.0, 80, 40.0, 25, 40.0);
        fast = 1'b1;
        repeat (4) @(posedge clk);
        #37 start = 1'b1;
        ramp_falls = 0;
        while (ramp_falls < 2) begin
            @(negedge rstr);
            ramp_falls++;
        end
        repeat (10) @(posedge clk);
        #30 rst_n = 1'b0;
        #1;
        check(observed() === idle(1'b0, 1'b0), $sformatf("reset mid-conversion: idle at once, %s", show(observed())));
        sel = 2'd0;
        #1;
        check(code === 11'd0 && ovf === 1'b0 && under === 1'b0, "reset mid-conversion: Z result cleared");
        start = 1'b0;
        repeat (3) @(posedge clk);
        #50 rst_n = 1'b1;
        repeat (6) @(posedge clk);
        #1;
        check(observed() === idle(1'b0, 1'b0), "reset mid-conversion: idle after release");
        plan(15, 40.0, 80, 40.0, 25, 40.0);
        convert("after reset", 1'b1, NONE, NONE, 1'b1);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // guard against a hang
    initial begin
        #(PERIOD * 200000);
        $display("FAIL time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
