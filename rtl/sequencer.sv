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

    logic       gated_clock;
    logic       power_down_meta, power_down_sync;
    logic       hiz_meta, hiz_sync;
    logic [3:0] quiet;
    logic       change, settled, off, active, driving;

    // Clock gate
    // The gate opens as soon as power_down falls, and closes only once the
    // power-down entry has run its output reset, so it needs no latch.
    assign clock_enable = ~off | ~power_down;
    assign gated_clock  = clk & clock_enable;

    // Synchronisers
    // The first stage is set while power_down is high, so an entry is seen at once
    // and a release passes through two stages.
    always_ff @(posedge gated_clock or posedge power_down)
        if (power_down) power_down_meta <= 1'b1;
        else            power_down_meta <= 1'b0;

    always_ff @(posedge gated_clock) begin
        power_down_sync <= power_down_meta;
        hiz_meta        <= hiz;
        hiz_sync        <= hiz_meta;
    end

    // Output reset timer
    // Any mode change empties the chain; the mode is settled once ones fill it.
    // The chain fills from any start, so no reset input is needed.
    assign change  = (power_down_meta ^ power_down_sync) | (hiz_meta ^ hiz_sync);
    assign settled = quiet[3];

    always_ff @(posedge gated_clock)
        quiet <= change ? 4'b0000 : {quiet[2:0], 1'b1};

    // Mode
    assign off     = power_down_sync & settled;
    assign active  = ~power_down_sync & settled & ~power_down;
    assign driving = active & ~hiz_sync;

    assign reference_enable = ~off;
    assign precharge        = off;
    assign ready            = active;

    // Drive steering
    // In settled power-down the outputs follow hiz directly, because the clock is
    // stopped and the entry has already reset them.
    assign run_p   = driving & drive;
    assign run_n   = driving & ~drive;
    assign reset_p = off ? ~hiz : ~(active & (hiz_sync | drive));
    assign reset_n = off ? ~hiz : ~(active & (hiz_sync | ~drive));

endmodule
