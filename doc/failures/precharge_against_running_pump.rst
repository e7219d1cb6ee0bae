Precharge switch against a running mid pump
===========================================

Seen on the mid_pump block bench at tt with the clock gate open and precharge
high: Vmid rose to 1.93 V on a 1.8 V supply.

Cause. The precharge PMOS (about 2 kOhm) cannot hold Vmid at VDD while the
mid pump delivers its full current.

Fix. No cell change. In the macro, vdrive is 0 V whenever precharge is high,
because the sequencer asserts precharge only in settled power-down, when the
reference and regulator are off. The block bench now opens precharge before
the clock runs.
