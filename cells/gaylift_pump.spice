* ============================================================================
* gaylift_pump.spice  -  top level of the high-voltage drive macro
* ============================================================================
.include clock_driver.spice
.include mid_pump.spice
.include reference.spice
.include mid_regulator.spice
.include hv_core.spice
.include ../build/sequencer/sequencer.spice

.subckt gaylift_pump vdd vss clk power_down hiz drive level_1 level_0 outp outn ready

* Control
xsequencer vdd vss clk power_down hiz drive clock_enable reference_enable precharge
+          run_p run_n reset_p reset_n ready sequencer

* Reference and Vmid skip control
xreference vdd vss reference_enable vref bias reference
xregulator vdd vss clk reference_enable level_1 level_0 vref bias vmid skip skip_shifted
+          mid_regulator

* Clocks and mid pump
xclock     vdd vss clk clock_enable skip skip_shifted run_p run_n
+          phi1 phi2 phi1_shifted phi2_shifted
+          phase_a_p phase_b_p phase_a_n phase_b_n feed_p feed_n clock_driver
xmid       vdd vss phi1 phi2 phi1_shifted phi2_shifted precharge vmid mid_pump

* High-voltage core
xcore      vdd vss vmid phase_a_p phase_b_p phase_a_n phase_b_n feed_p feed_n
+          reset_p reset_n outp outn hv_core

.ends gaylift_pump
