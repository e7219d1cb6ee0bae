=====================
gaylift_pump sequencer
=====================

1. Operation
============

The sequencer is clocked by clk through its own AND gate, whose enable is open
whenever power_down is low or the power-down entry has not finished. power_down
passes through a two-stage synchroniser whose first stage is set while
power_down is high, so an entry is seen at once and a release passes through
two stages. hiz passes through a plain two-stage synchroniser.

Every mode change empties a four-stage thermometer chain, and the new mode is
settled when ones have filled it again. During that time both outputs are reset
and neither side runs. The output reset therefore lasts five clock cycles
(2.5 us at 2 MHz) from the first edge that sees the change. The plan asks for 8
cycles. Five are used because the chain fills from any power-up state, so the
sequencer needs no reset input and stays within eight flip-flops, and the reset
switch needs at most 1 us to discharge an output.

Drive steering is combinational from drive, so drive needs no synchroniser.

2. Modes
========

The outputs in each settled mode are given in the table below.

.. list-table::
   :header-rows: 1

   * - power_down
     - hiz
     - clock_enable
     - reference_enable
     - precharge
     - run_p, run_n
     - reset_p, reset_n
     - ready
   * - 1
     - 0
     - 0
     - 0
     - 1
     - 0, 0
     - 1, 1
     - 0
   * - 1
     - 1
     - 0
     - 0
     - 1
     - 0, 0
     - 0, 0
     - 0
   * - 0
     - 0
     - 1
     - 1
     - 0
     - drive, not drive
     - not drive, drive
     - 1
   * - 0
     - 1
     - 1
     - 1
     - 0
     - 0, 0
     - 0, 0
     - 1

While a change settles, clock_enable and reference_enable are high, precharge
is low, both resets are high, both runs are low and ready is low. A rising
power_down resets both outputs and stops both sides asynchronously, before the
synchroniser sees it. In settled power-down the clock is stopped, so the
outputs follow hiz directly, which is safe because the entry has already reset
them. If clk stops during an entry, the outputs stay reset.

3. Implementation
=================

rtl/sequencer.sv is synthesised by scripts/synth_sequencer.ys with Yosys to
sky130_fd_sc_hd cells (8 flip-flops, 21 gates and one tie cell at the last
build), and scripts/netlist_to_spice.py writes the gate netlist as the SPICE
subcircuit that the benches simulate.
