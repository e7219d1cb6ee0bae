MIM plate capacitance counted twice in the extraction
=====================================================

Seen on the extracted hv_core: each MIM came out as its device and a further
coupling capacitor between the same two plate nets, 175.7 fF on cap1 and
343.3 and 342.0 fF on the two halves of the series pair. Every high-pump stage
was simulated about 4 % stronger than the device.

Cause. Magic's sky130 technology file adds the metal4 over metal3 overlap
(84.03 aF/um2) over the whole MIM, although the MIM's own top plate lies
between the two metals there and the kit's MIM model already holds the plate
capacitance.

Fix. The simulated copy of the extraction subtracts the MIM's area times
84.03 aF/um2 from the coupling between its two plate nets, after adding up
every capacitor between that pair, and the build stops if that coupling is
smaller than the term. The plate-to-plate coupling left is given in the table
below, beside the device at the kit's typical capacitance.

.. list-table::
   :header-rows: 1

   * - MIM
     - Size (um)
     - Term removed (fF)
     - Left (fF)
     - Device (pF)
   * - cap1
     - 45 x 45
     - 170.2
     - 5.4
     - 4.08
   * - cap2a
     - 63 x 63
     - 333.5
     - 9.8
     - 7.98
   * - cap2b
     - 63 x 63
     - 333.5
     - 8.5
     - 7.98
   * - hold
     - 31 x 31
     - 80.8
     - 63.2
     - 1.94

On the series pair and cap1 the rest is 0.11 to 0.13 % of the device. On the
hold, whose bottom plate is the ground net, the rest is the wiring of vcas to
ground.
