Extracted junction diodes stall the simulator
=============================================

Seen on the hvcore bench run from the extracted hv_core: Magic gives every
pw2nd_11v0 junction its drawn area and perimeter (9.99 um2, 12.64 um) and no
rs_int, and ngspice stopped with a time step of 1.25e-19 s within the first
1.5 us. With rs_int = 0 and the perimeter kept, it still stopped at 7.1 us.
Neither rshunt = 1e14 nor gmin = 1e-10 moved the stop.

Cause. The same two model terms as in the schematic: the internal series
resistance and the sidewall term once the junction conducts.

Fix. The junction is drawn 3.16 x 3.16 um, so its area equals the schematic's
10 um2. The build writes a copy of the extraction in which every junction has
perim = 0 and rs_int = 0, and the hv_core configuration simulates that copy.
The sidewall is not folded into the area, so the copy, like the schematic,
leaves out 1.1 fF of zero-bias capacitance and 16 % of the saturation current
of each junction. LVS still compares each junction's area with the
schematic's. The deep n-well around each junction is no device in either
netlist. Its junction to the substrate is added to the copy as a plain
capacitor (see the note on the deep n-well capacitance).
