Reference stuck at its zero-current point after power-down
==========================================================

Seen in the whole-macro drive bench at ss_cold: vref sat at 0.69 V after
wake-up, so Vmid was regulated near 1.9 V and the outputs never rose. The
reference's own start-up bench, which starts from an operating point with
enable low, did not show it.

Cause. The start-up circuit decides that the core has started from vref alone.
vref has no discharge path in power-down, so charge left on it by the supply
ramp (or by a short enable) held the start-up off while the core was in its
zero-current state.

Fix. An NMOS on enable_b discharges vref in power-down.
