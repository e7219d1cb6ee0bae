High-pump alpha above one when read from peaks
==============================================

Seen on the model bench's high-pump deck at tt: with each node's level taken
as its maximum and minimum over the last 2 us, node 1 swung 3.006 V for a
3.0 V Vmid, which gives an alpha of 1.002 against the plate's nominal swing.
Taken against the plate's own maximum and minimum (3.088 V), alpha fell to
0.973, but then it depended on the plate's spikes.

Cause. Each plate edge overshoots by about 30 mV and undershoots by 60 to
80 mV for a few nanoseconds, and the nodes follow these spikes through their
4 pF capacitors. Maxima and minima therefore read the spikes, not the levels
that the diodes pass on.

Fix. Every node and plate is read at one instant, 200 ns into the last phase
b and phase a pulses, when the diodes have passed their charge. Alpha is then
0.971 for stage 1 and 0.977 for stage 2 at tt, and the three drops and two
swings add up to the output level exactly.
