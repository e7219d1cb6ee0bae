Vmid loop cycling with a strong pass chain
==========================================

Seen on the midloop bench at tt with a pass device of 200 to 300 um: vdrive
cycled between 0.5 and 1.6 V.

Cause. The gain from the amplifier output to vdrive, about 20, put the
crossover above the two plant poles, the 200 pF reservoir against the pump's
output resistance (near 20 kHz) and the vdrive node (near 70 kHz). A larger
compensation capacitor alone made the fast corners worse (79 % overshoot at
ff_cold).

Fix. The pass chain went back to W = 100 um with 0.5 pF compensation, which
holds at tt. The loop at the other corners is still open (see the regulator
rework note).
