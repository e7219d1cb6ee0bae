Flip-flop leakage in power-down at ff_hot
=========================================

Seen on the clockdrv bench: with the clock gate closed the clock driver drew
337 nA at ff_hot, against 2 nA at tt.

Cause. The clock driver's own flip-flops were first drawn with regular-threshold
PMOS of L = 0.15 um, each of which leaks about 37 nA at ff and 85 C.

Fix. Every PMOS of those flip-flops is hvt, as in the kit's cells. The idle
current is now 2.9 nA at ff_hot.
