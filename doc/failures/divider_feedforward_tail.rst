Feed-forward capacitor on the Vmid divider
==========================================

Seen on the midloop bench at tt: after wake-up Vmid crept to 3.3 V with a
tail of about 10 us.

Cause. A 2 pF capacitor across the upper divider resistor formed a pole-zero
pair with a time constant near 8 us, far below the loop crossover.

Fix. The capacitor was removed.
