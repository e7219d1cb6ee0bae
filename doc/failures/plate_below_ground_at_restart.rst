Plates pulled below ground after a restart
==========================================

Seen on the hvcore bench at every corner: for the first few cycles after a
side restarts, plate a falls to -0.38 to -0.44 V for about 2 ns at each
falling edge of plate b (plate_min_v).

Cause. While the output is still low, node 2 falls below node 1 when plate b
falls, and the diode between them pulls node 1 down, and plate a with it
through capacitor 1. Plate a is held by its buffer's NMOS alone, an estimated
1.5 kOhm at W = 4 um, and the current that plate b's NMOS draws returns
through it. Scaling both buffers alike does not change the dip, because the
current and the holding resistance scale together.

Attempts. (1) The estimate above: the current and the holding resistance
scale together. (2) and (3) The output NMOS of every shifter buffer widened
from 4 to 8 um and to 12 um, in the schematic and the layout script, each run
on the drive bench at tt on the extracted core (``signoff sim
signoff/gaylift_pump.toml drive --corner tt --samples 0``, in copies that
also had trtol = 10): plate a still fell to -0.41 V (W = 8 um) and -0.43 V
(W = 12 um), against -0.43 V at 4 um. The wider plate-b driver pulls node 2
down faster, and the feed line, node 1 and plate a follow it.

Size of the effect. With its gate tied to its drain and the drain at
-0.44 V, the buffer's 4 um NMOS passes 0.31 uA through its drain junction at
ff and 85 C (36 uA at -0.6 V), from an ngspice operating point of the kit's
model alone. The dip lasts about 2 ns on the first few cycles after a
restart, so each restart injects well under 1 fC into the substrate.

Fix. Not made. The output NMOS is kept at 4 um. A buffer that turns its output
NMOS on slowly and off quickly (separate gate drives for the output pair) would
limit the fall rate of plate b without weakening the hold on plate a, but it
slows every falling plate edge into the non-overlap gap that the plan holds at
10 ns at the plates. The drive bench prints the lowest plate level from
wake-up on (drive.plate_min_v), and the item stays in signoff/pending.
