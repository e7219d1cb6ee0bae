High-pump node 1 below ground at a restart
==========================================

Seen on the hv_core bench at every corner: on the first phase-a falling edge
after a side restarts, node 1 reaches -0.60 to -0.72 V against the plan's
floor of -0.3 V, clamped only by the input diode and by its well junctions,
which the schematic then held as pw2nd_11v0 diodes.

Cause. With the output reset to 0 V, node 2 is held near one diode drop above
the output, so during the first phase a node 1 dumps nearly all of its charge
into node 2 and the output. When plate a falls by alpha Vmid, plate b is still
low and nothing holds node 1 up. Starting every restart with phase b keeps node
1 from being pulled down by a first phase a, but does not cover this case. It
lasts a few cycles, until the output is above about alpha Vmid less two drops.

Fix. The input diode of each side is fed from its own feed line, a level
shifter and buffer that sits at Vmid while the side runs and at 0 V otherwise,
and every restart raises the feed line before the first phase b. Node 1 is
then clamped at Vmid less one drop from the first cycle on. The lowest
high-pump node is -0.03 to -0.04 V on the hvcore bench at all four corners
and -0.013 V on the drive bench at tt.
