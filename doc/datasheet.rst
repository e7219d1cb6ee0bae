==========================================
gaylift_pump high-voltage drive macro
==========================================

1. Description
==============

gaylift_pump is a hard macro for a SKY130 microcontroller that drives a
differential high-voltage square wave onto the two electrodes of an
electrostatic MEMS resonator. It runs from a single 1.62 to 1.98 V supply over
-40 to 85 C and settles each electrode at 7 to 8 V into 10 pF at a 10 kHz
drive, with no trim.

A first Dickson pump (mid pump, three stages, two interleaved halves) lifts
the supply to Vmid, which is held at 3.0 V by skipping whole pump packets
while a clocked comparator finds the divided Vmid above a bandgap reference.
Level shifters powered from Vmid swing the plates of a two-stage Dickson pump
for each side (high pump), so the high pump is clocked with Vmid instead of
the supply. Each output is pulled to ground by a stacked, non-floating NMOS
switch while the other side pumps. A synthesised sequencer orders the reset
release, the pump enables and the high-impedance mode.

The signal flow is shown below.

::

  power_down, hiz, drive --> sequencer --> enables, run_p/n, reset_p/n, precharge, ready
  clk --------------------> clock_driver --phi1/phi2 and shifted copies, skipped--> mid_pump --vmid--> hv_core
                                 |  '- phase and feed lines p/n (1.8 V) -------------------> hv_core
  reference --vref--> mid_regulator (divider taps set by level, comparator, latches) --skip--> clock_driver
  hv_core (drawn): per side, level shifters -> high pump -> outp/outn, stacked reset switch, vcas hold

2. Ports
========

The macro's ports are listed in the table below. Logic inputs are 1.8 V CMOS.

========== ========= ===========================================================
Port       Direction Description
========== ========= ===========================================================
vdd, vss   supply    1.62 to 1.98 V, ground
clk        input     2 MHz clock, may keep running in power-down
power_down input     asynchronous, high holds the macro off, high while vdd ramps
hiz        input     high releases both outputs after an 8-cycle output reset,
                     low while vdd ramps
drive      input     10 kHz, high pumps outp and resets outn, low the reverse
level_1,   input     Vmid set point level[1:0]: 00 2.4 V, 01 2.7 V, 10 3.0 V
level_0              (the specification's rows), 11 3.2 V; may change at any
                     time
outp, outn output    0 V or the high level, 10 pF each
ready      output    high once the wake-up sequence has finished
========== ========= ===========================================================

3. Modes
========

The sequencer sets the mode from power_down and hiz as the table below shows.

========== === ============================ =================================== ========
power_down hiz Mode                         outp, outn                          Vmid
========== === ============================ =================================== ========
1          0   power-down                   both held at 0 V                    VDD
1          1   power-down, high impedance   released, up to 6 V may be held     VDD
0          0   active                       follow drive in antiphase           3.0 V
0          1   active, high impedance       released after the entry reset      3.0 V
========== === ============================ =================================== ========

Every entry into high-impedance mode from a driving state, and every entry
into power-down while the outputs are not already released, first resets both
outputs for 8 clock cycles (4 us). A change of power_down while hiz is settled
high needs no reset, so an electrode held from outside is never pulled down.
power_down acts without the clock: its rising edge at once disables the
reference, the comparator and the mid pump's driver rail, closes the precharge
switch, stops both high pumps and asserts both resets, unless a completed
high-impedance entry has already released the outputs.

The level input (level_1, level_0) sets Vmid, and with it the output level,
in four steps: 00 2.4 V, 01 2.7 V, 10 3.0 V and 11 3.2 V. Every figure of
section 4 holds at level 10. A change of level takes effect at the
comparator's next decision, within one clock cycle. Upward, the mid pump lifts
Vmid at full strength and passes at most one cycle beyond the new set point.
Downward, the mid pump skips until the load has drawn Vmid below the new set
point, about 10 mV a microsecond. Each output keeps the highest level that its
diodes were pumped to until its side's next reset, so the new level appears
from each side's next rising edge. The level input is not synchronised, so a
change costs at most one wrong decision, one cycle's step of Vmid. The
comparator's trip at each level and the levels reached by the whole macro are
recorded in doc/levels.rst, from the drive bench at every level and corner
(make levels on the tree of commit 60ebe76). The table gives the settled
output of the lower side there, lowest to highest over the four corners.

===== ======= ================= ===============
Level Vmid, V Settled output, V Highest Vmid, V
===== ======= ================= ===============
00    2.4     5.39 to 5.99      2.52
01    2.7     6.26 to 6.81      2.80
10    3.0     7.11 to 7.61      3.09
11    3.2     7.69 to 8.13      3.26
===== ======= ================= ===============

At level 00 the output stays below the 6.0 V that the specification's window
starts at, at every corner; the specification's rows hold at level 10.

4. Electrical characteristics
=============================

The table below holds every row of the specification with its limit, its
worst value and the corner where it was found, at 1.62 V for ss_cold, 1.8 V
for tt and 1.98 V for ff_cold and ff_hot, with 10 pF on each output and a
10 kHz drive. The high-impedance leakage is measured in power-down
high-impedance mode entered from power-down, where neither high pump has run
and the cascodes' gate line vcas rests one diode below VDD. After driving,
while vcas still holds its pumped level, the leakage is higher.

signoff/pending lists the rows still missed, with their figures.

.. results: written by scripts/results_table.py

The table below is signoff's spec/table.md of the CI run of commit 555f75b.
Every whole-macro figure comes from the extracted high-voltage core (Magic's
extraction of layout/hv_core.tcl with its wiring capacitance, each MIM's plate
coupling counted once and the kit's deep n-well capacitance on each junction) and
the other blocks' schematics with estimated wire loads, the sequencer with the
project's own flip-flops. The logic rows come from Icarus and the stock OpenROAD flow.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Settled output high level, lower side
     - at least 6
     - 7.1148
     - V
     - ss_cold
     - 7.1148
     - 7.6133
     - met on the schematic
   * - Difference of the two sides' settled high levels under mismatch
     - at most 2
     - 0.29615
     - %
     - tt sample 3
     - 0.015349
     - 0.29615
     - met on the schematic
   * - Highest output level in the measured period, either side
     - at most 9.5
     - 7.6233
     - V
     - ff_hot
     - 7.1327
     - 7.6233
     - met on the schematic
   * - Largest gate-source or gate-drain voltage of any 5 V MOS device
     - at most 5.5
     - 4.6678
     - V
     - ff_hot
     - 4.12
     - 4.6678
     - met on the schematic
   * - Largest drain-source, drain-body or source-body voltage of any 5 V MOS device
     - at most 10.5
     - 7.9969
     - V
     - ff_hot
     - 7.6419
     - 7.9969
     - met on the schematic
   * - Largest voltage across any capacitor of the kit
     - at most 5
     - 4.0276
     - V
     - ff_hot
     - 3.5296
     - 4.0276
     - met on the schematic
   * - Drive period over the rising edge's time constant, worse side
     - at least 14
     - 28.96
     -  
     - tt
     - 28.96
     - 31.025
     - met on the schematic
   * - Output fall time from 90 % to 10 % at reset
     - at most 1
     - 0.20696
     - us
     - ss_cold
     - 0.10493
     - 0.20696
     - met on the schematic
   * - Power-down release to 90 % of the settled output
     - at most 50
     - 15.819
     - us
     - ss_cold
     - 11.28
     - 15.819
     - met on the schematic
   * - Average supply current over the measured drive period
     - at most 60
     - 41.633
     - uA
     - tt
     - 41.633
     - 41.633
     - met on the schematic
   * - Supply current in power-down, sequencer included
     - at most 200
     - 39.863
     - nA
     - ff_hot
     - 39.863
     - 39.863
     - met on the schematic
   * - Output leakage in high-impedance mode with 6 V held on the electrode
     - at most 1
     - 0.094576
     - nA
     - tt temp=85
     - 0.015739
     - 0.094576
     - met on the schematic (stretch)
   * - Amplitude of the 10 kHz fundamental of outp minus outn
     - at least 8
     - 9.2628
     - V
     - tt
     - 9.2628
     - 9.2628
     - met on the schematic
   * - Amplitude of the 10 kHz fundamental of outp minus outn, every corner
     - at least 6.97
     - 8.8436
     - V
     - ss_cold
     - 8.8436
     - 9.4763
     - met on the schematic
   * - Power-down release to the reference within 1 % of its final value
     - at most 10
     - 2.699
     - us
     - ss_cold
     - 2.1832
     - 2.699
     - met on the schematic
   * - Phase margin of the reference amplifier's loop
     - at least 45
     - 85.765
     - deg
     - tt
     - 85.765
     - 86.538
     - met
   * - Vmid overshoot after a 30 uA load step
     - at most 25
     - 31.163
     - %
     - tt
     - 17.622
     - 31.163
     - missed on the schematic
   * - Model's settled output against the transistors'
     - at most 10
     - 1.6966
     - %
     - ff_hot
     - 0.30178
     - 1.6966
     - met on the schematic
   * - Mismatches between the sequencer and its reference model
     - at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met
   * - Outputs unknown after reset in Icarus
     - at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met
   * - Routing, DRC and antenna violations of the routed sequencer
     - at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met
   * - Worst setup slack, slow and fast corners, 5 % derate
     - at least 0
     - 5.872
     - ns
     - tt
     - 5.872
     - 5.872
     - met
   * - Worst hold slack, slow and fast corners, 5 % derate
     - at least 0
     - 0.137
     - ns
     - tt
     - 0.137
     - 0.137
     - met
   * - Vmid trip point at level 00 against its 2.4 V set point, absolute
     - at most 3
     - 1.5152
     - %
     - ff_hot
     - 0.26517
     - 1.5152
     - met on the schematic
   * - Vmid trip point at level 01 against its 2.7 V set point, absolute
     - at most 3
     - 1.5152
     - %
     - ff_hot
     - 0.26515
     - 1.5152
     - met on the schematic
   * - Vmid trip point at level 10 against its 3.0 V set point, absolute
     - at most 3
     - 1.8053
     - %
     - ff_hot
     - 0.52017
     - 1.8053
     - met on the schematic
   * - Vmid trip point at level 11 against its 3.2 V set point, absolute
     - at most 3
     - 1.8277
     - %
     - ff_hot
     - 0.57288
     - 1.8277
     - met on the schematic
   * - Highest output of hv_core alone with Vmid at 3.5 V
     - at most 9.5
     - 8.9534
     - V
     - ff_hot
     - 8.5702
     - 8.9534
     - met on the schematic
   * - Largest gate voltage of any 5 V MOS device with Vmid at 3.5 V
     - at most 5.5
     - 4.9073
     - V
     - ff_hot
     - 4.6426
     - 4.9073
     - met on the schematic
   * - Largest drain or junction voltage of any 5 V MOS device with Vmid at 3.5 V
     - at most 10.5
     - 9.3241
     - V
     - ff_hot
     - 9.1324
     - 9.3241
     - met on the schematic
   * - Largest voltage across any capacitor of hv_core with Vmid at 3.5 V
     - at most 5
     - 4.7817
     - V
     - ff_hot
     - 4.537
     - 4.7817
     - met on the schematic
   * - Mid pump's open-circuit level, fitted from its block run
     - at least 3.5
     - 3.8551
     - V
     - ss_cold
     - 3.8551
     - 3.8551
     - met on the schematic
   * - Flip-flop and latch outputs changed away from their clock and asynchronous inputs, supply-loss cases while VDD is at or above 1.5 V
     - at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met on the schematic
   * - Gate stress, output pumped high, power_down raised as VDD falls through 1.5 V
     - at most 5.5
     - 4.6213
     - V
     - ff_hot
     - 4.3377
     - 4.6213
     - met on the schematic
   * - Gate stress, output pumped high, VDD lost with power_down never raised
     - at most 5.5
     - 4.6213
     - V
     - ff_hot
     - 4.3475
     - 4.6213
     - met on the schematic
   * - Gate stress, 5.0 V held on outp in high-impedance power-down as VDD is lost
     - at most 5.5
     - 4.9927
     - V
     - ff_hot
     - 4.5
     - 4.9927
     - met on the schematic
   * - Settled gate stress with VDD absent and 5.0 V held on outp
     - at most 5.5
     - 4.9986
     - V
     - ff_hot
     - 4.8122
     - 4.9986
     - met on the schematic
   * - Settled gate stress with VDD absent and 6 V held on outp, outside the datasheet's rule
     - at most 5.5
     - 5.9983
     - V
     - ff_hot
     - 5.7513
     - 5.9983
     - missed on the schematic (stretch)
   * - Drain stress, VDD lost, power_down raised as VDD falls through 1.5 V
     - at most 10.5
     - 7.9602
     - V
     - ff_hot
     - 7.8342
     - 7.9602
     - met on the schematic
   * - Drain stress, VDD lost, VDD lost with power_down never raised
     - at most 10.5
     - 7.9602
     - V
     - ff_hot
     - 7.8342
     - 7.9602
     - met on the schematic
   * - Drain stress, VDD lost, 6 V held on outp in high-impedance power-down
     - at most 10.5
     - 6.0035
     - V
     - ff_hot
     - 6.0019
     - 6.0035
     - met on the schematic
   * - Drain stress, VDD lost, 5.0 V held on outp in high-impedance power-down
     - at most 10.5
     - 5.0028
     - V
     - ff_hot
     - 5.0015
     - 5.0028
     - met on the schematic
   * - Capacitor stress, VDD lost, power_down raised as VDD falls through 1.5 V
     - at most 5
     - 3.9822
     - V
     - ff_hot
     - 3.8801
     - 3.9822
     - met on the schematic
   * - Capacitor stress, VDD lost, VDD lost with power_down never raised
     - at most 5
     - 3.9822
     - V
     - ff_hot
     - 3.8969
     - 3.9822
     - met on the schematic
   * - Capacitor stress, VDD lost, 6 V held on outp in high-impedance power-down
     - at most 5
     - 2.5679
     - V
     - ff_hot
     - 2.4775
     - 2.5679
     - met on the schematic
   * - Capacitor stress, VDD lost, 5.0 V held on outp in high-impedance power-down
     - at most 5
     - 2.5679
     - V
     - ff_hot
     - 2.4775
     - 2.5679
     - met on the schematic
   * - Falls of ready in the drive run while power_down and hiz are steady
     - at most 0
     - 0
     -  
     - tt sample 1
     - 0
     - 0
     - met on the schematic
   * - Falls of ready in the modes run away from its own mode changes
     - at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met on the schematic
   * - Flip-flop and latch outputs changed away from their clock and asynchronous inputs, drive run
     - at most 0
     - 0
     -  
     - tt sample 1
     - 0
     - 0
     - met on the schematic
   * - High-pump plate cycles missing against the clock's count, drive run
     - at most 0
     - 0
     -  
     - tt sample 1
     - 0
     - 0
     - met on the schematic
   * - Flip-flop and latch outputs changed away from their clock and asynchronous inputs, modes run
     - at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met on the schematic
   * - Flip-flop and latch outputs changed away from their clock and asynchronous inputs, power-down run
     - at most 0
     - 0
     -  
     - ff_hot
     - 0
     - 0
     - met on the schematic
   * - Flip-flop and latch outputs changed away from their clock and asynchronous inputs, high-impedance run
     - at most 0
     - 0
     -  
     - tt temp=27
     - 0
     - 0
     - met on the schematic
   * - High-pump plate cycles missing against the clock's count, modes run
     - at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met on the schematic
   * - Flip-flop and latch outputs changed away from their clock and asynchronous inputs, model's macro run
     - at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met on the schematic
   * - High-pump plate cycles missing against the clock's count, model's macro run
     - at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met on the schematic

.. end of results

The model's predictions beside the transistors' figures are given in the
model record (doc/model.rst). The runs at the crossings that the
specification's ranges allow, outside the corners of the table, are recorded
in doc/crossings.rst.

The two outputs over one drive period at tt and ss_cold are shown below.

.. image:: outputs.png

The supply current averaged over the drive period is shown below by corner.
Only the typical corner is bound by the 60 uA limit.

.. image:: supply_current.png

The supply current divides among the blocks as the table below gives. It
comes from the supply split bench (the drive run with each block on its own
supply source) at tt, ``signoff sim signoff/gaylift_pump.toml supply_split
--corner tt`` on the tree of commit 60ebe76, where it totalled 41.72 uA
against the drive bench's 41.63 uA, with no flip-flop or latch changing
state away from its inputs and no plate cycle missing.

============= =========== =======
Block         uA from VDD Share
============= =========== =======
clock_driver  28.90       69.3 %
mid_pump       8.63       20.7 %
reference      2.27        5.4 %
mid_regulator  1.40        3.3 %
sequencer      0.41        1.0 %
hv_core        0.11        0.3 %
total         41.72       100 %
============= =========== =======

The clock driver's share holds the mid pump's plate drivers, so it and the
mid pump's own share together carry everything that Vmid delivers: 8.27 uA
into hv_core and 0.37 uA into the divider, at 4.34 uA from VDD for each uA
from Vmid. The electrodes take 1.42 uA of it. Once an output has settled, its
side still draws about 4 uA from Vmid in plate strays and level-shifter
current. Two cuts toward 35 uA were tried and neither was kept
(doc/failures/supply_current_cuts.rst).

5. Power-down and wake-up
=========================

Wake-up starts when power_down falls. A two-stage synchroniser releases the
sequencer, the reference starts, the precharge switch opens and the mid pump
lifts Vmid from VDD to 3.0 V at full strength until the comparator first
skips. The comparator reads skip while the reference is still below its
level, so the mid pump cannot run before the reference is up. After the
8-cycle count the outputs follow drive and ready rises. Vmid through wake-up
at the four corners is shown below.

.. image:: wake_up.png

In power-down only the clk input gate toggles. Once settled, the supply
current is below 200 nA at the fast corner and 85 C with clk running or
stopped, averaged from 0.8 to 0.9 ms after the supply ramp starts with clk
running and from 0.91 to 0.95 ms with it stopped. Directly after the supply
ramp the current is higher, while the mid pump's stage capacitors charge from
VDD through its diodes. At ff_hot it stays above 200 nA until about 0.13 ms
after the ramp starts (idle bench, ``signoff sim signoff/gaylift_pump.toml
idle --corner ff_hot`` on the tree of commit f754a24). The mid pump's drivers
sit behind an hvt header that is off in power-down.

6. Application notes
====================

Electrode load. The levels and edges of section 4 hold for 10 pF per side.
A heavier load slows the rising edge in proportion (the model's record gives
T/tau against load from 5 to 30 pF), and T/tau falls below 14 near 30 pF.

Supply. vdd must ramp with power_down high and hiz low, so that every output
of the sequencer is defined from the first instant. The macro draws its
average current from vdd in short pulses at the clock edges. The figures of
section 4 were taken with vdd fed through 1 Ohm and no decoupling capacitor.

Clock. clk is a 2 MHz square wave. It may run in power-down. With clk stopped
the outputs stay reset, and a high-impedance entry completes only once clk
runs.

Supply loss. power_down should be raised before vdd falls below 1.5 V, as a
brown-out detector would do it, so that both outputs are reset while the
reset switches still have their gate drive. Without it, a detector in the
core (an NMOS with its gate on vdd) releases a discharge switch beside each
lower reset switch once vdd has fallen below about 0.4 V, and the output
empties within a few microseconds while the cascode's gate is still held
(largest gate stress 4.37 V at tt and 4.65 V at ff_hot on the supply-loss
bench, extracted core, signoff sim on the tree of commit 0cb4e5a). While vdd
is absent, at most 5.0 V may be held on an electrode from outside: the
cascode's gate then has no source and discharges, and the held voltage
settles across the cascode's gate (4.81 V at tt and 5.00 V at ff_hot for
5.0 V held, 5.75 V and 6.00 V for 6 V held, same runs).

7. Layout
=========

The high-voltage core is drawn by layout/hv_core.tcl from the kit's device
generators, with the two output paths as one cell placed twice as mirror
images. It is shown below.

.. image:: hv_core_layout.png
