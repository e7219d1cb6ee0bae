Vmid regulator: range, leakage and wind-up
==========================================

Seen on the midloop bench while the loop was brought to every corner.

1. Headroom at ss_cold. Long PMOS loads left low-threshold input pairs in
   triode, so the target sat 86 mV low and Vmid settled at 3.04 V with vdrive at
   the rail. The pair is now regular-threshold with W = 8 um, L = 0.5 um loads.
2. Weak pass-gate driver at ss_cold. With an 8 um driver the pass gate stopped
   at 0.52 V. The driver is now 40 um and the pass device 400 um, behind a
   1:400 mirror, so the gate can be pulled near ground.
3. Driver leakage at ff_hot. An L = 0.15 um driver leaked, and the mirror turned
   that into tens of uA, which pinned vdrive and gave 55 to 82 % overshoot. The
   driver is now L = 0.5 um with a 0.2 uA bleed.
4. Wind-up with an RC soft-start. The integrator wound up and Vmid reached
   3.56 V at tt wake-up. The slew-limited follower of vref was kept.
5. Enable switch leakage. A W = 20 um, L = 0.15 um enable switch leaked 288 nA
   in power-down at ff_hot. It is now an hvt device, W = 4 um, L = 0.5 um.
6. Lead network on the divider. A capacitor across the divider top made a slow
   closed-loop pole and a 49 us wake-up at tt. The zero now sits in the forward
   path, a 0.7 MOhm resistor in series with the 10 pF Miller capacitor.
7. A duplicated instance name (xcm) made the first results of the rework
   meaningless. The Miller capacitor is named xmiller.
