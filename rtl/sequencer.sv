// ============================================================================
// sequencer.sv  -  wake-up, mode and drive steering logic
// ============================================================================
`timescale 1ns / 1ps

module sequencer (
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

    (* keep *) logic enable;
    logic       gated_clock;
    logic       power_down_meta, power_down_sync;
    logic       hiz_meta, hiz_sync;
    logic [2:0] count;
    logic       change, done, released, awake, driving;

    // Analog enables
    assign clock_enable     = ~power_down;
    assign reference_enable = ~power_down;
    assign precharge        = power_down;

    // Clock gate
    // The enable is asynchronous, so the gate can pass a runt pulse. It can
    // only reach the synchronisers, flip-flops held in reset or with D equal
    // to Q, and the count as it leaves its clear, which the synchroniser
    // change that opened the gate restarts before done is read.
    assign enable      = ~power_down | (hiz ^ released);
    assign gated_clock = clk & enable;

    // power_down synchroniser
    always_ff @(posedge gated_clock or posedge power_down)
        if (power_down) begin
            power_down_meta <= 1'b1;
            power_down_sync <= 1'b1;
        end else begin
            power_down_meta <= power_down;
            power_down_sync <= power_down_meta;
        end

    // hiz synchroniser
    always_ff @(posedge gated_clock or negedge hiz)
        if (!hiz) begin
            hiz_meta <= 1'b0;
            hiz_sync <= 1'b0;
        end else begin
            hiz_meta <= hiz;
            hiz_sync <= hiz_meta;
        end

    // Settling count
    // Cleared while the clock gate is closed, so it is defined during the
    // supply ramp with hiz low, with or without clk.
    assign change = (power_down_meta ^ power_down_sync) | (hiz_meta ^ hiz_sync);
    assign done   = &count;

    always_ff @(posedge gated_clock or negedge enable)
        if (!enable)     count <= 3'd0;
        else if (change) count <= 3'd0;
        else if (!done)  count <= count + 3'd1;

    // Release flag
    // power_down never touches it, so an output released by a completed
    // high-impedance entry stays released across power_down edges.
    always_ff @(posedge gated_clock or negedge hiz)
        if (!hiz)                 released <= 1'b0;
        else if (done & hiz_sync) released <= 1'b1;

    // Drive steering
    assign awake   = ~power_down & ~power_down_sync & done;
    assign driving = awake & ~hiz_sync;

    assign ready   = awake;
    assign run_p   = driving & drive;
    assign run_n   = driving & ~drive;
    assign reset_p = ~released & ~run_p;
    assign reset_n = ~released & ~run_n;

endmodule
