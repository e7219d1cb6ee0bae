Plates pulled below ground after a restart
==========================================

Seen on the hvcore bench at every corner: for the first few cycles after a
side restarts, plate a falls to -0.38 to -0.44 V for about 2 ns at each
falling edge of plate b (plate_min_v).

Cause. While the output is still low, node 2 falls below node 1 when plate b
falls, and the diode between them pulls node 1 down, and plate a with it
through capacitor 1. Plate a is held by its buffer's NMOS alone, an estimated
1.5 kOhm at W = 4 um, and the current that plate b's NMOS draws returns
through it. Scaling both buffers alike does not change the dip, because the
current and the holding resistance scale together.

Fix. Not made yet. The high-pump nodes themselves stay above -0.05 V, but at
ff_hot the 0.44 V dip comes close to the turn-on of the buffer's drain
junction at 85 C. A buffer that turns its output NMOS on slowly and off
quickly (separate gate drives for the output pair) would limit the fall rate
of plate b without weakening the hold on plate a.
