// ============================================================================
// sequencer_model.sv  -  cycle model of the sequencer for its testbench
// ============================================================================
`timescale 1ns / 1ps

module sequencer_model (
    input  logic clk,
    input  logic power_down,
    input  logic hiz,
    input  logic drive,
    output logic clock_enable,
    output logic reference_enable,
    output logic precharge,
    output logic run_p,
    output logic run_n,
    output logic reset_p,
    output logic reset_n,
    output logic ready
);

    // Edges are counted on the clock that reaches the flip-flops, which stops
    // in power-down once hiz and the release flag agree.
    int  edges_since_wake;
    int  edges_since_hiz;
    int  edges_since_change;
    bit  released;
    bit  clock_open;
    bit  clock_was_high;
    wire clock_edge = clk & clock_open;

    always_comb clock_open = !power_down || (hiz != released);

    // State
    always @(clock_edge or posedge power_down or negedge hiz or negedge clock_open) begin
        int  wake, entry;
        bit  restart, rising;

        rising         = clock_edge && !clock_was_high;
        clock_was_high = clock_edge;

        wake    = edges_since_wake;
        entry   = edges_since_hiz;
        restart = (wake == 1) || (entry == 1);

        if (!hiz)
            released = 0;
        else if (rising && edges_since_change == 7 && entry >= 2)
            released = 1;

        if (!clock_open)
            edges_since_change = 0;
        else if (rising)
            edges_since_change = restart ? 0 : (edges_since_change < 7 ? edges_since_change + 1 : 7);

        if (power_down)
            edges_since_wake = 0;
        else if (rising && wake < 2)
            edges_since_wake = wake + 1;

        if (!hiz)
            edges_since_hiz = 0;
        else if (rising && entry < 2)
            edges_since_hiz = entry + 1;
    end

    // Outputs
    bit awake, driving;

    always_comb begin
        awake   = !power_down && edges_since_wake >= 2 && edges_since_change == 7;
        driving = awake && edges_since_hiz < 2;

        clock_enable     = !power_down;
        reference_enable = !power_down;
        precharge        = power_down;
        ready            = awake;
        run_p            = driving && drive;
        run_n            = driving && !drive;
        reset_p          = !released && !(driving && drive);
        reset_n          = !released && !(driving && !drive);
    end

endmodule
