Middle-node reset drags node 2 below ground
===========================================

Seen on the hvcore bench at tt, with the middle node of each series pair
started 1 V above its split: at the first reset of that side, node 2 fell to
-0.23 V, and on the side that started in reset to -0.39 V, against the plan's
floor of -0.3 V. Later resets, with the split set again, held node 2 near
+0.3 V.

Cause. Once the output reset has pulled node 2 down, the middle node still
carries its offset. The middle-node switch then takes it to ground, and
node 2, which no diode can lift while the output and the feed line are at
0 V, follows through the upper capacitor, together with node 1. The drag is
about 0.7 V for each volt of offset.

Fix. A second small stacked NMOS (cascode gate on vcas, lower gate on the
side's reset) holds node 2 at ground during every reset, so the middle-node
switch discharges only the middle node. node_min_v is now -0.03 to -0.04 V on
the hvcore bench at tt, ss_cold, ff_cold and ff_hot.
