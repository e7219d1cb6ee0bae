Deep n-well capacitance below the kit's
=======================================

Seen on the extracted hv_core: Magic gives each 9 x 9 um deep n-well 7.8 fF to
its p-well and 13.4 fF to the substrate, as linear capacitors, against the
kit's zero-bias 29.1 and 35.8 fF.

Cause. Magic's technology file takes 120 aF/um2 over the well's area and
nothing for its edge. The kit's parasitic ps2dn model gives cj 78.544 aF/um2
and cjsw 816.64 aF/um (sky130_fd_pr__model__parasitic__diode_ps2dn in the
kit's ngspice parasitics), and on a well this small the edge carries most of
it: 6.36 fF over 81 um2 and 29.40 fF along 36 um.

Fix. With the deep n-well tied to the anode the p-well to deep n-well
capacitance is shorted and does not appear. The simulated copy of the
extraction takes Magic's 13.43 fF (that of the well cell extracted alone) out
of each anode's capacitance to ground and adds the kit's 35.76 fF as a plain
capacitor from the anode to ground, one for each junction. The kit's corner
multipliers of the junction (0.80 at ff, 1.17 to 1.23 at ss) are not applied.

The table gives each pump node's capacitance to ground in the simulated copy,
for the p side (the n side agrees within 0.2 fF), and the deep n-wells in it.

.. list-table::
   :header-rows: 1

   * - Node
     - Deep n-wells
     - To ground (fF)
     - Of which wells at the kit's value (fF)
   * - node1
     - 2
     - 81.5
     - 71.5
   * - node2
     - 1
     - 49.1
     - 35.8
   * - middle
     - 0
     - 73.0
     - 0
   * - outp, outn
     - 0
     - 8.9
     - 0
   * - vcas
     - 0
     - 63.2
     - 0
