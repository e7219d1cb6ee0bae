Reset cascode overstressed after a supply loss
==============================================

Seen on the supply-loss bench at tt, on the extracted core as it was drawn
before the fix: outp pumped to 7.41 V, then VDD ramped from 1.8 V to 0 in
10 us with power_down never raised. The output kept its charge (7.38 V after
18 ms), while Vmid drained to 0 V within about 10 ms and vcas followed it to
0.61 V. The reset cascode's gate-drain voltage reached 6.77 V against its
5.5 V rating, and was still 6.06 V after 1 s. The end of the 10 us ramp
showed nothing, because Vmid and vcas were still near 3.0 V and 3.95 V there.
The bench's undetected case read 6.61 V at tt and 6.84 V at ff_hot.

Cause. The reset switch below the cascode takes its gate from reset, which
falls with VDD, so nothing empties the output once VDD is gone. vcas is held
only by its clamp to Vmid, a diode-connected PMOS that also discharges it
whenever Vmid falls, so the cascode's gate follows Vmid down while its drain
stays at the output level.

Fix. Three devices of hv_core are added or changed, in the schematic and the
layout together, as the table below lists.

.. list-table::
   :header-rows: 1

   * - Device
     - Kit device, W/L (um)
     - Drain
     - Gate
     - Source and body
   * - Xpresent
     - nfet_g5v0d10v5, 0.42/0.5
     - vdd_lost
     - vdd
     - vss
   * - Xdischarge, one a side
     - nfet_g5v0d10v5, 0.42/2
     - the side's lower node
     - vdd_lost
     - vss
   * - Xclamp
     - pfet_g5v0d10v5, 1/2
     - vdd_lost (was vmid)
     - vmid
     - vcas

The clamp drains into its own node, vdd_lost, which Xpresent holds at ground
while VDD is up. Once VDD has fallen below Xpresent's threshold, vdd_lost
floats up to vcas through the clamp and turns on the discharge switch beside
each side's lower reset switch, so each output empties through its cascode
while vcas still holds the cascode's gate. The clamp no longer discharges vcas
into Vmid.

Xpresent is placed beside the clamp between the two sides. Each Xdischarge
sits in its side's device row next to the lower reset switch, with its gate on
a track of its own above the row, and vdd_lost crosses the centre on the
channel below the rows, so both sides stay mirror images. DRC and LVS of the
drawn core are clean.

Results on the extracted core. In the undetected case at tt, vdd_lost passed
1 V as VDD fell through 0.41 V, outp was below 1 V 1.8 us after VDD reached 0
and below 0.1 V after 37 us, and vcas still held 3.81 V after 1 ms. At ff_hot
vdd_lost passed 1 V at a VDD of 0.23 V, outp was below 1 V after 4.4 us and
below 0.1 V after 49 us, and vcas held 3.55 V after 1 ms. The table gives the
supply-loss bench's figures for every case (signoff sim, nominal sample). The
worst gate stress of the undetected case is on the node 2 reset cascode at tt
and on a mid-pump diode at ff_hot, and the output's own cascode saw at most
3.33 V (tt) and 3.74 V (ff_hot) from gate to drain.

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - Gate stress (V)
     - Drain stress (V)
     - MIM (V)
     - Cascode margin (V)
     - Settled gate stress (V)
   * - detected
     - tt
     - 4.35
     - 7.83
     - 3.87
     - 1.68
     - 0
   * - detected
     - ff_hot
     - 4.65
     - 8.04
     - 4.02
     - 1.50
     - 0
   * - undetected
     - tt
     - 4.37
     - 7.83
     - 3.89
     - 1.67
     - 0
   * - undetected
     - ff_hot
     - 4.65
     - 8.04
     - 4.02
     - 1.26
     - 0
   * - 5 V held
     - tt
     - 4.50
     - 5.00
     - 1.82
     - 0.50
     - 4.81
   * - 5 V held
     - ff_hot
     - 4.99
     - 5.00
     - 2.00
     - 0.01
     - 5.00
   * - 6 V held
     - tt
     - 5.50
     - 6.00
     - 1.82
     - -0.50
     - 5.75
   * - 6 V held
     - ff_hot
     - 5.99
     - 6.01
     - 2.00
     - -0.99
     - 6.00

The bench's time step was first allowed to grow to 5 ms once VDD was gone. An
output emptied by the discharge switches then rang under trapezoidal
integration, and one step at ff_hot threw outp to 12.2 V, which the stress
figures read as 11.5 V. The bound is now 0.5 ms, which cost about a tenth
more Newton iterations (40,892 against 37,117 for the undetected case at
ff_hot). With it the held cases at ff_hot read 4.99 V (5 V held) and 5.99 V
(6 V held) over the run, against 4.34 and 5.36 V with the 5 ms bound, and so
come within 0.01 V of their settled values.

While VDD is up, Xpresent takes the clamp's current to ground instead of back
into Vmid. The drive bench at tt on the extracted core gave the figures below,
beside those of the last CI run of the tree without the fix at the same
corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Without
     - With
   * - voh_min_v
     - 7.4148
     - 7.4127
   * - voh_max_v
     - 7.4329
     - 7.4294
   * - side_mismatch_pct
     - 0.1617
     - 0.1708
   * - t_over_tau
     - 30.25
     - 30.30
   * - wake_us
     - 12.285
     - 12.288
   * - supply_ua
     - 43.433
     - 44.236
   * - fundamental_v
     - 9.2265
     - 9.2233
   * - vmid_max_v
     - 3.0555
     - 3.0674
   * - node_min_v
     - -0.0083
     - -0.0083
   * - plate_min_v
     - -0.4149
     - -0.4052
   * - cascode_margin_v
     - 1.518
     - 1.523

Levels, edges and wake-up moved by less than the comparator's skip pattern
moves them between runs. The supply current rose by 0.80 uA, of which the
core accounts for about 0.24 uA. On the hvcore bench at tt, Xpresent carried
35 nA on average and the core's load on Vmid rose from 8.180 to 8.236 uA,
which the mid pump's current gain of about 4.35 makes 0.24 uA from VDD. The
remaining 0.56 uA was not traced.

What no circuit can hold is left to the datasheet's rule. With VDD absent
and a voltage held on an electrode from outside, vcas has no source and
leaks away, so the settled gate-drain voltage of the cascode approaches the
held voltage, as the settled column of the first table shows. The rule allows
at most 5.0 V held while VDD is absent, and the 6 V case of the supply-loss
bench is printed as outside it.
