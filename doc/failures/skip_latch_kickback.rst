Skip latch taking the other latch's kickback
============================================

Seen by the state count of the drive bench at ss_cold, once the flip-flops
and the latch had their weak keepers: the regulator's latch (the half clocked
by clock_p) had taken a high decision while open, and 5 to 10 ns after the
rising clk edge that closed it, its output fell to 0 with its gate high
(82.0 us, ``signoff sim signoff/gaylift_pump.toml drive --corner ss_cold
--samples 0``).

Cause. Both skip latches took their data straight from the comparator's
second stage, whose 0.4 uA sink cannot hold a node against the 20 fF input
node of a latch. clock_n comes from a NAND and clock_p from an AND, so at the
rising clk edge the other latch opened one gate delay before this one
closed. The opening latch's input node, still at its old low decision,
pulled the shared node from 1.2 V to 0.4 V, and the closing latch took part
of that charge. With a minimum keeper the half-written node was pulled back;
with the weak keeper it stayed past the switching point and the latch
settled in the wrong state over the next 10 ns.

Fix. The comparator's output (comp_high) drives the latches through an
inverter pair: a long first inverter (0.42/2 um NMOS, 0.84/2 um PMOS) to
limit its crowbar current on the second stage's slow edges, and a minimum
one that drives both latch inputs (high_d). The comparator no longer sees
the latches' charge.
