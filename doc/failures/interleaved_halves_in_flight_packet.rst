Interleaved mid-pump halves firing in bursts
============================================

Seen on the midloop bench at tt, with the mid pump split into two halves
clocked half a period apart: the halves fired in bursts of three packets
(first, shifted, first), and the ripple of vmid stayed at 0.14 to 0.16 V, as
with the whole pump. The overshoot figure read up to 33 % at tt.

Cause. Each half's decision was sampled on a clk edge and used at the next
phase boundary, so it was taken before the other half's packet, then in
flight, had reached vmid. Every crossing of the set point therefore let at
least two packets through, and one more while the comparator settled.

Fix. Each decision is a latch that follows the comparator while the other
half's odd plate is high and is held from the clk edge that ends that phase.
The clock driver takes it a few gate delays later, inside the non-overlap gap.
Each decision has then seen the other half's packet, single packets are the
rule at tt and the fast corners, and the ripple is 0.07 to 0.10 V at the four
corners.
