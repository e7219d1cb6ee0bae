Load-step overshoot read from the skipping pattern
==================================================

Seen on the midloop bench: midloop.overshoot_pct came out between 0 and 102 %
over the four corners, and changed from 0 to 76 % at tt after a change that
did not touch the loop.

Cause. A pulse-skipping loop answers the 30 uA step within one cycle, so the
4 us mean of vmid does not dip below its new level at all. It falls from the
light-load mean to the heavy-load mean (about 40 mV lower, because the
skipping sawtooth sits lower under load) and then carries the slow beat of the
skip pattern, 8 to 30 mV peak to peak, which a 4 us window does not remove.
The figure therefore divides one part of that beat by another. The raw vmid
and its 4 us mean show no ringing.

Fix. None yet. A split into a fine and a coarse branch (not built) would lower
the beat and the dip together, so it would not change the ratio. The figure
needs a dip that the loop can show, for example one referred to the level
before the step, or a longer window. That changes the figure's definition in gaylift_pump
architecture (section 6), and the row stays unmet until then.
