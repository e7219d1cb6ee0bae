Reset cascode overstressed after a supply loss
==============================================

Seen on the supply-loss bench at tt, on the extracted core: outp pumped to
7.41 V, then VDD ramped from 1.8 V to 0 in 10 us with power_down never
raised. The output kept its charge (7.38 V after 18 ms), while Vmid drained
to 0 V within about 10 ms and vcas followed it to 0.61 V. The reset
cascode's gate-drain voltage reached 6.77 V against its 5.5 V rating, and
was still 6.06 V after 1 s. The end of the 10 us ramp showed nothing: Vmid
and vcas were still near 3.0 V and 3.95 V there.

Cause. The reset switch below the cascode takes its gate from reset, which
falls with VDD, so nothing empties the output once VDD is gone. vcas is held
only by its clamp to Vmid, a diode-connected PMOS that also discharges it
whenever Vmid falls, so the cascode's gate follows Vmid down while its drain
stays at the output level.

Fix, simulated on a copy of the schematic and not drawn yet. The drawn core,
which every whole-macro bench simulates, still has the old clamp, so the
supply-loss rows of the undetected case stay open (signoff/pending) until the
three devices below are added to cells/hv_core.spice and layout/hv_core.tcl
together: Xpresent (nfet_g5v0d10v5 0.42/0.5 um, drain vdd_lost, gate vdd,
source and body vss), one Xdischarge a side (nfet_g5v0d10v5 0.42/2 um, drain
the side's lower node, gate vdd_lost, source and body vss), and Xclamp's
drain moved from vmid to vdd_lost.

The clamp would drain into its own node, vdd_lost, which an NMOS with
its gate on VDD (Xpresent) holds at ground while VDD is up. Once VDD has
fallen below that NMOS's threshold, vdd_lost floats up to vcas, which turns
on a discharge NMOS in parallel with each side's lower reset switch, and the
clamp no longer discharges vcas into Vmid. On
the schematic at ff_hot, vdd_lost rises as VDD passes 0.43 V, outp falls
below 1 V 3 us later, and vcas still holds 3.6 V after 1 ms. The largest
gate stress of that case is 4.36 V at tt and 4.65 V at ff_hot, both on
devices away from the reset stack.

While VDD is up, Xpresent takes the clamp's current to ground instead of
back into Vmid. The drive bench at tt on the schematic moved from 7.550 to
7.540 V of settled level, with Vmid's peaks 13 to 19 mV lower in the two
measured half-periods; supply current (30.53 and 30.50 uA), wake-up
(11.30 us), edge ratio (29.7 and 30.1) and fundamental (9.380 V) held. A
clamp of 3 um instead of 2 um gave 7.547 V but 11.78 us and 31.04 uA, so
these differences are of the size that the comparator's skip pattern alone
makes.

What no circuit can hold is left to the datasheet's rule. With VDD absent
and a voltage held on an electrode from outside, vcas has no source and
leaks away, so the settled gate-drain voltage of the cascode approaches the
held voltage: 4.81 V at tt and 5.00 V at ff_hot for 5.0 V held, 5.75 V and
6.00 V for 6 V held. The rule allows at most 5.0 V held while VDD is absent,
and the 6 V case of the supply-loss bench is printed as outside it.
