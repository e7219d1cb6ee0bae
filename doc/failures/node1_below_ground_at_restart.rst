High-pump node 1 below ground at a restart
==========================================

Seen on the hv_core bench at every corner: on the first phase-a falling edge
after a side restarts, node 1 reaches -0.60 to -0.72 V against the plan's
floor of -0.3 V, clamped only by its well junctions and the input diode.

Cause. With the output reset to 0 V, node 2 is held near one diode drop above
the output, so during the first phase a node 1 dumps nearly all of its charge
into node 2 and the output. When plate a falls by alpha Vmid, plate b is still
low and nothing holds node 1 up. Starting every restart with phase b keeps node
1 from being pulled down by a first phase a, but does not cover this case. It
lasts a few cycles, until the output is above about alpha Vmid less two drops.

Fix. Not made yet, and listed in signoff/pending. Candidates are an input
diode fed from a line that stays at Vmid while the side runs (which needs a run
signal in hv_core, an architecture change), or a clamp that holds node 1 at
ground without a junction.
