No operating point with series top capacitors
=============================================

Seen in the first whole-macro drive run: the operating point failed with a
singular matrix at the node between the two series MIMs of each top high-pump
stage, and the run fell back to a slow transient operating point.

Cause. That node connects only to capacitor plates, so it has no DC path.

Fix. The whole-macro benches start from zero with uic and ramp the supply
and the logic inputs over the first microseconds, with power_down high.
