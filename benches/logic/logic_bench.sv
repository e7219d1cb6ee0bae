// ============================================================================
// logic_bench.sv  -  sequencer against its model, RTL and gates
// ============================================================================
`timescale 1ns / 1ps

module logic_bench;

    localparam int PERIOD  = 500;
    localparam int HALF    = PERIOD / 2;
    localparam int GUARD   = 3;
    localparam int ACTIONS = 3000;

    logic clk = 0;
    logic clock_running = 0;
    logic power_down;
    logic hiz;
    logic drive;

    // Output order of every vector: clock_enable reference_enable precharge
    // run_p run_n reset_p reset_n ready
    logic [7:0] expected;

    int seed       = 20261223;
    int failures   = 0;
    int checks     = 0;
    int releases   = 0;
    int wakes      = 0;
    int stops      = 0;
    int drive_flips = 0;

    // ------------------------------------------------------------------------
    // Designs under test and model
    // ------------------------------------------------------------------------
    `include "designs.svh"

    sequencer_model model (
        .clk, .power_down, .hiz, .drive,
        .clock_enable(expected[7]), .reference_enable(expected[6]), .precharge(expected[5]),
        .run_p(expected[4]), .run_n(expected[3]), .reset_p(expected[2]), .reset_n(expected[1]),
        .ready(expected[0])
    );

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------
    // A stopped clock holds its level and keeps its phase, so every edge
    // stays on the half-period grid that the stimulus keeps clear of.
    initial forever begin
        #HALF;
        if (clock_running) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    function automatic string outputs_text(input logic [7:0] value);
        return $sformatf("ce %b re %b pre %b run %b%b reset %b%b ready %b", value[7], value[6],
                         value[5], value[4], value[3], value[2], value[1], value[0]);
    endfunction

    task automatic compare(input string where);
        checks++;
        if (rtl_out !== expected) begin
            failures++;
            $display("logic_bench: %t %s: RTL %s, model %s", $time, where,
                     outputs_text(rtl_out), outputs_text(expected));
        end
        if (gate_out !== expected) begin
            failures++;
            $display("logic_bench: %t %s: gates %s, model %s", $time, where,
                     outputs_text(gate_out), outputs_text(expected));
        end
    endtask

    task automatic expect_both(input string what, input logic [7:0] mask, input logic [7:0] value);
        if ((rtl_out & mask) !== (value & mask) || (gate_out & mask) !== (value & mask)) begin
            failures++;
            $display("logic_bench: %t %s: RTL %s, gates %s", $time, what,
                     outputs_text(rtl_out), outputs_text(gate_out));
        end
    endtask

    task automatic expect_count(input string what, input int seen, input int wanted);
        if (seen != wanted) begin
            failures++;
            $display("logic_bench: %t %s: %0d clock edges, %0d expected", $time, what, seen, wanted);
        end
    endtask

    // Every cycle, 10 ns before the rising edge, whether or not clk runs
    initial begin
        #(PERIOD - 10);
        forever begin
            compare("cycle check");
            #PERIOD;
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus timing
    // ------------------------------------------------------------------------
    // Inputs change at least GUARD ns away from a clock edge, so the zero-delay
    // RTL, the gates and the model see the same order of events.
    function automatic int spread;
        return GUARD + {$random(seed)} % (HALF - 2 * GUARD);
    endfunction

    task automatic random_offset;
        #(HALF - ($time % HALF) + spread());
    endtask

    // power_down and hiz change only while clk is low. A change that opens the
    // clock gate while clk is high gives a runt pulse, which the design
    // tolerates but zero-delay simulation resolves by event order.
    task automatic low_phase;
        if (clock_running) begin
            @(negedge clk);
            #(spread());
        end else begin
            random_offset;
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) #PERIOD;
    endtask

    task automatic set_inputs(input logic next_power_down, input logic next_hiz, input string what);
        power_down = next_power_down;
        hiz        = next_hiz;
        #2 compare(what);
    endtask

    // Rising clk edges after now until the masked outputs of both designs
    // first equal value, sampled 5 ns after each edge
    task automatic edges_until(input logic [7:0] mask, input logic [7:0] value, input int limit,
                               output int seen);
        seen = 0;
        while (seen < limit && ((rtl_out & mask) !== (value & mask) || (gate_out & mask) !== (value & mask))) begin
            @(posedge clk);
            #5;
            seen++;
        end
        if ((rtl_out & mask) !== (value & mask)) seen = -1;
    endtask

    // Both resets must stay low for the given number of cycles
    task automatic no_reset_pulse(input string what, input int count);
        bit pulsed = 0;
        fork
            begin : watch
                forever begin
                    @(rtl_out[2] or rtl_out[1] or gate_out[2] or gate_out[1]);
                    if (rtl_out[2:1] !== 2'b00 || gate_out[2:1] !== 2'b00) pulsed = 1;
                end
            end
            cycles(count);
        join_any
        disable watch;
        if (pulsed) begin
            failures++;
            $display("logic_bench: %t %s: reset pulse on a released output", $time, what);
        end
    endtask

    // Rising edges of the internal clock over the given number of cycles
    task automatic internal_edges(input int count, output int seen);
        seen = 0;
        fork
            begin : watch
                forever begin
                    @(posedge rtl.gated_clock or posedge gates.gated_clock);
                    seen++;
                end
            end
            cycles(count);
        join_any
        disable watch;
    endtask

    // ------------------------------------------------------------------------
    // Drive
    // ------------------------------------------------------------------------
    bit drive_random = 0;

    initial forever begin
        #(1000 + {$random(seed)} % 20000);
        if (drive_random) begin
            random_offset;
            drive = ~drive;
            drive_flips++;
            #2 compare("drive edge");
        end
    end

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------
    localparam logic [7:0] ALL       = 8'hff;
    localparam logic [7:0] RESETS    = 8'b0000_0110;
    localparam logic [7:0] STEERING  = 8'b0001_1110;
    localparam logic [7:0] OFF       = 8'b0010_0110;
    localparam logic [7:0] READY     = 8'b0000_0001;

    int seen;

    initial begin
        // Supply ramp: power_down high, hiz low, clk stopped then running.
        // The inputs leave X at 1 ns, so the RTL's edge-triggered resets see them.
        $timeformat(-9, 0, " ns", 0);
        #1;
        power_down = 1;
        hiz        = 0;
        drive      = 0;
        #2 expect_both("ramp, clk stopped", ALL, OFF);
        cycles(4);
        expect_both("ramp, clk stopped", ALL, OFF);
        clock_running = 1;
        cycles(12);
        expect_both("ramp, clk running", ALL, OFF);
        internal_edges(4, seen);
        expect_count("settled power-down, internal clock", seen, 0);

        // High-impedance entry in power-down
        low_phase;
        set_inputs(1, 1, "hiz rises in power-down");
        expect_both("hiz rises in power-down", RESETS, 8'b0000_0110);
        edges_until(RESETS, 8'b0000_0000, 20, seen);
        expect_count("release in power-down", seen, 10);
        internal_edges(4, seen);
        expect_count("released power-down, internal clock", seen, 0);

        // Wake with hiz settled high, power_down edges while released
        low_phase;
        set_inputs(0, 1, "wake, hiz high");
        fork
            no_reset_pulse("wake, hiz high", 20);
            begin
                edges_until(READY, READY, 20, seen);
                expect_count("ready after wake, hiz high", seen, 9);
            end
        join
        expect_both("awake, hiz high", STEERING, 8'b0000_0000);
        low_phase;
        set_inputs(1, 1, "power-down, hiz high");
        no_reset_pulse("power-down, hiz high", 12);
        low_phase;
        set_inputs(0, 1, "wake again, hiz high");
        no_reset_pulse("wake again, hiz high", 12);

        // Exit from high impedance while awake
        low_phase;
        set_inputs(0, 0, "hiz falls, awake");
        expect_both("hiz falls, awake", STEERING, drive ? 8'b0001_0010 : 8'b0000_1100);
        cycles(3);
        drive_random = 1;
        cycles(40);

        // High-impedance entry while driving
        low_phase;
        set_inputs(0, 1, "hiz rises, driving");
        @(posedge clk);
        #5 expect_both("first edge after hiz", STEERING, drive ? 8'b0001_0010 : 8'b0000_1100);
        @(posedge clk);
        #5 expect_both("entry reset starts", STEERING, 8'b0000_0110);
        edges_until(RESETS, 8'b0000_0000, 20, seen);
        expect_count("entry reset, driving", seen, 8);
        cycles(5);

        // hiz then power_down within the entry count
        low_phase;
        set_inputs(0, 0, "hiz falls before the second entry");
        cycles(20);
        low_phase;
        set_inputs(0, 1, "hiz rises, second entry");
        cycles(3);
        set_inputs(1, 1, "power_down within the entry count");
        expect_both("power_down within the entry count", RESETS, 8'b0000_0110);
        edges_until(RESETS, 8'b0000_0000, 20, seen);
        expect_count("entry completes in power-down", seen, 7);
        cycles(3);

        // Wake with hiz low
        low_phase;
        set_inputs(1, 0, "hiz falls in power-down");
        expect_both("hiz falls in power-down", ALL, OFF);
        cycles(4);
        low_phase;
        set_inputs(0, 0, "wake, hiz low");
        expect_both("wake, hiz low", STEERING, 8'b0000_0110);
        edges_until(READY, READY, 20, seen);
        expect_count("ready after wake", seen, 9);
        #2 expect_both("driving after wake", STEERING, drive ? 8'b0001_0010 : 8'b0000_1100);
        cycles(20);

        // Power-down with clk stopped
        low_phase;
        clock_running = 0;
        cycles(2);
        set_inputs(1, 0, "power_down, clk stopped");
        expect_both("power_down, clk stopped", ALL, OFF);
        cycles(6);
        clock_running = 1;
        cycles(6);

        // Random modes, stops and drive
        repeat (ACTIONS) begin
            int choice;
            choice = {$random(seed)} % 100;
            low_phase;
            if (choice < 28)
                set_inputs(~power_down, hiz, "power_down edge");
            else if (choice < 56)
                set_inputs(power_down, ~hiz, "hiz edge");
            else if (choice < 66)
                set_inputs(~power_down, ~hiz, "power_down and hiz edges");
            else if (choice < 76) begin
                clock_running = 0;
                stops++;
                cycles(1 + {$random(seed)} % 30);
                if ({$random(seed)} % 2) begin
                    low_phase;
                    set_inputs({$random(seed)} % 2, {$random(seed)} % 2, "mode change, clk stopped");
                end
                cycles(1 + {$random(seed)} % 10);
                low_phase;
                clock_running = 1;
            end
            cycles({$random(seed)} % 25);
        end

        $display("logic_bench: %0d checks, %0d releases, %0d wake-ups, %0d clock stops, %0d drive edges",
                 checks, releases, wakes, stops, drive_flips);
        $display("failures = %0d", failures);
        $finish;
    end

    // Coverage counts
    always @(negedge expected[2]) if (expected[1] == 0) releases++;
    always @(posedge expected[0]) wakes++;

endmodule
