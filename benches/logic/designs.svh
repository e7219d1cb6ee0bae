// ============================================================================
// designs.svh  -  RTL and gate netlist of the sequencer, side by side
// ============================================================================
// Output order: clock_enable reference_enable precharge run_p run_n
// reset_p reset_n ready
logic [7:0] rtl_out, gate_out;

sequencer rtl (
    .clk, .power_down, .hiz, .drive,
    .clock_enable(rtl_out[7]), .reference_enable(rtl_out[6]), .precharge(rtl_out[5]),
    .run_p(rtl_out[4]), .run_n(rtl_out[3]), .reset_p(rtl_out[2]), .reset_n(rtl_out[1]),
    .ready(rtl_out[0])
);

sequencer_gates gates (
    .clk, .power_down, .hiz, .drive,
    .clock_enable(gate_out[7]), .reference_enable(gate_out[6]), .precharge(gate_out[5]),
    .run_p(gate_out[4]), .run_n(gate_out[3]), .reset_p(gate_out[2]), .reset_n(gate_out[1]),
    .ready(gate_out[0])
);
