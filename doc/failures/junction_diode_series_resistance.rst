Kit junction diodes stall the simulator
=======================================

Seen on the hv_core benches: with sky130_fd_pr__diode_pw2nd_11v0 at its
defaults, the matrix was singular, a lone reverse-biased diode had no operating
point, and once a junction conducted the time step fell to about 6e-21 s. The
deep n-well models pw2dn and ps2dn behaved the same way.

Cause. The model's internal series resistance is 981e-12 Ohm, and its sidewall
term (perim) stalls the step when the junction turns on. The parasitic
deep n-well models have both faults and no parameter that overrides them.

Fix. Every high-pump diode is a pw2nd_11v0 with rs_int = 0, as the kit itself
instantiates it inside its models, and with perim = 0, which leaves out 1.1 fF
of sidewall capacitance and 16 % of the saturation current. The well
junctions are not simulated as diodes. Each deep n-well is tied to its diode's
anode, which shorts the p-well to deep n-well junction, and the simulated
extraction carries the deep n-well to substrate junction as a plain 35.8 fF
capacitor from the anode to ground, the kit's zero-bias value.
