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

Fix, not yet found. Three attempts are recorded. (1) The dip below the final
level gave 0 to 116 % between runs. (2) The dip is now counted from the level
before the step, as the plain reading of a load step's response, which gave
0 % at tt and ff_hot, 6.5 % at ff_cold and 38.7 % at ss_cold in the CI run of
commit 898f3e4. At ss_cold the mid pump is weakest, its skip pattern is
slowest and the ripple is 0.21 V, so the 4 us mean still carries a beat of
about 30 mV. (3) A split into a fine and a coarse branch was weighed and not
built, because it would lower the beat and the dip together. The row stays in
signoff/pending with its ss_cold figure.
