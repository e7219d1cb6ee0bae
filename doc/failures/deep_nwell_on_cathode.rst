Deep n-well on the cathode conducts with every packet
=====================================================

Seen on the drawn core, read against the kit's saturation currents: every
pw2nd_11v0 junction had its deep n-well tied to its cathode. The p-well to
deep n-well junction then sat in parallel with the n+ to p-well junction and
was forward-biased by every packet. From pw2nd_11v0 (js 3.75e-16, jsw
5.84e-17) and the parasitic pw2dn (js 1.47e-17, jsw 7.4e-18) over the drawn
junction (n+ 10.0 um2 and 12.6 um, isolated p-well 48.2 um2 and 27.8 um), that
junction carries 1 % of each forward packet at -40 C, 15 to 17 % at 27 C and
52 to 56 % at 85 C. No bench showed it, because the extraction gives the
junction as a linear capacitor.

Cause. The p-well to deep n-well junction is the emitter of a vertical PNP
(p-well, deep n-well, substrate) that the kit does not model, so part of
that current would go to ground in silicon.

Fix. The layout script contacts each deep n-well ring where the diode's anode
wire crosses it, so the deep n-well sits on its own p-well. The p-well to deep
n-well junction is shorted, the n+ / p-well / deep n-well NPN becomes
diode-connected, and the deep n-well to substrate capacitance moves from the
cathode to the anode. DRC and LVS stay clean, since the well junctions are no
devices in the schematic.
