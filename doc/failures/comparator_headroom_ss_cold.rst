Vmid comparator without gain at ss_cold
=======================================

Seen on the midloop bench at ss_cold: the skip decision came about 1.8 us
after vmid crossed its set point, the pump ran in bursts of five or six full
cycles, and the ripple of vmid was 0.21 V.

Cause. The preamplifier's PMOS loads (pfet_01v8, 1/2 um) need 1.14 V of Vsg at
0.15 uA at ss, -40 C. With 1.62 V of supply their gate node sat at 0.445 V,
17 mV above the tail of the NMOS input pair, so the pair worked in triode and
the stage gave almost no gain. On a slow ramp of vmid the comparator tripped
at 2.86 V falling and 3.05 V rising, against 2.95 and 2.99 V at ff_cold.

Fix. The loads and the second-stage PMOS are pfet_01v8_lvt of the same size,
which need 0.72 V of Vsg there. The pair now has 0.39 V of drain headroom at
ss_cold, and the trip points on the same ramp are 2.95 and 2.99 V at ss_cold,
as at ff_cold. In power-down the output load and the second stage have no
voltage across them and the diode load carries only the leakage of the off
tail device, so the power-down current does not change in kind.
