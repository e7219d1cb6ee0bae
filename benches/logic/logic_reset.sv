// ============================================================================
// logic_reset.sv  -  sequencer outputs from unknown flip-flops
// ============================================================================
`timescale 1ns / 1ps

module logic_reset;

    localparam int PERIOD = 500;

    logic clk;
    logic clock_running = 0;
    logic power_down;
    logic hiz;
    logic drive;

    logic [7:0] rtl_unknown = 0, gate_unknown = 0;
    bit         watching = 0;

    `include "designs.svh"

    // ------------------------------------------------------------------------
    // Watch
    // ------------------------------------------------------------------------
    task automatic sample;
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            if ($isunknown(rtl_out[bit_index]))  rtl_unknown[bit_index]  = 1;
            if ($isunknown(gate_out[bit_index])) gate_unknown[bit_index] = 1;
        end
    endtask

    always @(rtl_out or gate_out) if (watching) sample;
    initial forever #10 if (watching) sample;

    function automatic int unknown_registers;
        logic [7:0] state;
        state = {gates.power_down_meta, gates.power_down_sync, gates.hiz_meta, gates.hiz_sync,
                 gates.count, gates.released};
        unknown_registers = 0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if ($isunknown(state[bit_index])) unknown_registers++;
    endfunction

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------
    initial forever begin
        #(PERIOD / 2);
        if (clock_running) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Every flip-flop and input starts unknown. power_down and hiz take the
    // levels that the supply ramp requires at 1 ns, and drive stays unknown
    // until power_down falls.
    initial begin
        $timeformat(-9, 0, " ns", 0);
        #0.5;
        $display("logic_reset: %0d of 8 flip-flops of the gate netlist unknown at the start",
                 unknown_registers());
        #0.5;
        clk        = 0;
        power_down = 1;
        hiz        = 0;
        #1;
        watching = 1;

        // clk stopped low, then running, then stopped high
        #(10 * PERIOD);
        clock_running = 1;
        #(20 * PERIOD);
        wait (clk == 1);
        clock_running = 0;
        #(10 * PERIOD);
        clock_running = 1;
        #(10 * PERIOD);

        // Wake, drive and return to power-down
        @(negedge clk);
        #100 drive = 0;
        power_down = 0;
        #(20 * PERIOD);
        drive = 1;
        #(5 * PERIOD);
        power_down = 1;
        #(10 * PERIOD);

        $display("logic_reset: unknown outputs of the RTL %b, of the gates %b", rtl_unknown, gate_unknown);
        $display("unknown_outputs = %0d", $countones(rtl_unknown) + $countones(gate_unknown));
        $finish;
    end

endmodule
