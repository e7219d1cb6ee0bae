Vmid regulator: range, leakage and wind-up
==========================================

A reworked regulator was brought to every corner on the midloop bench
(overshoot 3.1 % at worst, Vmid 3.26 to 3.33 V with 5 and 35 uA, power-down
leakage 0.8 nA at ff_hot). In the whole macro at tt it failed: vref fell to
0.55 V about 75 us into the drive bench, Vmid sagged to 1.65 V and the supply
rose to 124 uA. The likely cause is the larger mirror on the shared bias line
of the reference, which disturbs the bandgap once its start-up has let go. The
first-cut regulator, which meets every tt row in the whole macro, is therefore
the one in use, and the rework stays in the history for the next attempt. The
steps of the rework were these.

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
