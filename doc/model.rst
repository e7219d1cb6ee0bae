==================
gaylift_pump model
==================

1. Model
========

The Python model in model/pump.py predicts the settled output of the macro
from the parameters of its blocks. It follows the two-stage pump of
"Fully Integrated Charge Pump for High Voltage Excitation of a Bulk
Micromachined Gyroscope" (section III), with the stray capacitance, the load
and the regulated Vmid of this design added.

Each Dickson pump of N stages gives its input less one diode drop, plus N
times the coupled plate swing less one drop, less its load current times its
output resistance N / (f C). The share of a plate's swing that reaches its
node is alpha = C / (C + Cs), where Cs is the node's stray capacitance. The
mid pump is clocked from VDD. The high pump's feed line and plates both swing
Vmid, so each output settles near Vmid_peak (1 + N2 alpha) - (N2 + 1) Vd,
where Vd is the drop of the junction diodes at the current left at the end of
a half-period.

Vmid is regulated by skipping whole mid-pump packets. The mid pump is two
equal halves clocked half a period apart, each gated by its own decision. The
comparator samples Vmid just below its trip point, and the one packet that
then runs lifts the 500 pF reservoir by one step, half the charge of a
full-strength cycle at the trip point divided by the reservoir. The model takes Vmid_peak as the trip point
plus one step, because the high pump's diodes hold the highest level they are
pumped to. The Vmid ripple is the step plus the droop of one cycle at the
load between edges (5 uA), and an output's own ripple is I / (f C).

The rising edge is stepped half-cycle by half-cycle from an emptied chain,
each diode sharing charge between its two nodes until it is left with its
drop. Its time constant is taken as on the drive bench, as the area between
the settled level and the edge divided by the settled level. This is about
0.6 us longer than R C with the 250 kOhm output resistance, because the
chain itself must be refilled after each reset. The fundamental of
outp - outn is 4 Voh / pi, less the loss of a square wave through one pole
of that time constant, 1 - 1 / sqrt(1 + (2 pi tau / T)^2). This is the
specification's 8.8 % at T/tau = 14. The reference's equation 12, which keeps
the fall sharp and takes the in-phase component, gives 8.4 % there, so the
model uses the larger loss.

2. Fit to the blocks
====================

The model bench (``make model``, or ``signoff sim signoff/gaylift_pump.toml
model --corner tt --samples 0``) runs model/bench.py at the corner that
signoff passes. It simulates three blocks through the corner's header and
netlist, fits the model to them, and then runs the whole macro once. The
whole-macro run never feeds the fit.

The block runs and their fitted parameters are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Deck
     - Blocks
     - Fitted parameters
   * - model/decks/mid_pump.sp
     - clock driver and mid pump, Vmid held by a bench source at 2.8 V and
       3.2 V, then the pump stopped and Vmid ramped down
     - open-circuit level and output resistance of the line through the two
       loads, reservoir capacitance from the ramp's charge
   * - model/decks/comparator.sp
     - reference and regulator, Vmid ramped by 2.5 mV a clock cycle
     - trip point, the Vmid at which skip first rises
   * - model/decks/high_pump.sp
     - hv_core with one side pumping 10 pF for a half-period from a fixed
       3.0 V Vmid
     - alpha of each stage and the mean drop of its three diodes, from the
       node levels 200 ns into the last phase pulses

The whole-macro run (model/decks/macro.sp) ramps the supply with power_down
high, wakes the macro at 4 us with drive held high, so that outp pumps, and
takes the settled level as the drive bench does, as the mean of the last
2 us, at 42 to 44 us. The bench prints ``voh_error_pct``, 100 times the
difference of the model's level and the transistors' over the transistors',
together with the fitted parameters and the model's other figures. A failed
run, a failed measure or a missing figure ends the bench with no figure
printed.

3. Agreement with the transistors
=================================

The model bench was run with ``signoff sim signoff/gaylift_pump.toml model
--corner tt --samples 0`` and with ``--corner ss_cold,ff_cold,ff_hot``, on
the schematic with the single mid pump and gear integration. The figures are
given in the table below. The specification allows an error of 10 % at every
corner. The figures of the CI run with the drawn core and the interleaved mid
pump are in the README's results table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_cold
     - ff_hot
   * - Mid pump open-circuit level, V
     - 4.558
     - 3.845
     - 5.100
     - 5.304
   * - Mid pump output resistance, kOhm
     - 12.66
     - 12.05
     - 13.89
     - 14.19
   * - Reservoir, pF
     - 502
     - 527
     - 480
     - 478
   * - Trip point, V
     - 2.972
     - 3.032
     - 2.982
     - 2.942
   * - Model's one-cycle step, V
     - 0.125
     - 0.064
     - 0.159
     - 0.174
   * - Alpha
     - 0.9742
     - 0.9757
     - 0.9766
     - 0.9610
   * - Diode drop, V
     - 0.442
     - 0.544
     - 0.544
     - 0.344
   * - Model's settled output, V
     - 7.804
     - 7.504
     - 7.643
     - 8.071
   * - Transistors' settled output, V
     - 7.606
     - 7.244
     - 7.401
     - 7.823
   * - Error (voh_error_pct), %
     - 2.61
     - 3.58
     - 3.28
     - 3.17
   * - Output's rise over the last 4 us, mV
     - 1.7
     - 0.8
     - 105.6
     - 47.7
   * - Model's T/tau
     - 31.9
     - 31.9
     - 31.9
     - 32.3
   * - High-pump block's T/tau (fixed Vmid)
     - 34.1
     - 36.1
     - 31.8
     - 33.0
   * - Model's fundamental, V
     - 9.75
     - 9.37
     - 9.55
     - 10.09

The model lies 2.6 to 3.6 % above the transistors at every corner. The
transistors' output follows Vmid's peaks with a lag of a few microseconds,
because the diodes pass only tens of nanoamperes near the end of an edge,
and in that time Vmid droops by 30 to 60 mV from the peak that the model
takes. At tt the transistors' level gives back the highest Vmid of the last
10 us (3.029 V) within 1 mV through the fitted alpha and drop.

At the fast corners a Vmid step fell within the last 10 us of the run, and
the output was still rising by 48 to 106 mV in 4 us (up to 1.4 %) when it was
read. At ff_hot the output held 7.69 V for 7 us after the previous step. The
transistors' settled level therefore depends on where the drive edge falls
in Vmid's skipping pattern, whose period is about 20 us at ff_hot, by about
2 %. The bench prints this rise as transistor_drift_mv and does not fail on
it.

The CPU time of one bench run is 3.2 to 4.7 minutes, of which the whole-macro
run takes 2.6 to 3.6 minutes (tt 2.6, ff_cold 3.6).

4. Records beyond CI
====================

``make model-sweeps`` runs the model alone (model/sweeps.py) and writes the
three tables below to build/model/sweeps.rst. They start from the tt fit of
section 3.

The model's parameters at other supplies and temperatures are assumptions,
not fits. The mid pump's open-circuit level follows the Dickson equation with
a plate swing of VDD and alpha of 1, through the drop fitted at tt. The
temperature slopes of the mid pump's drop (-0.41 mV/K), the trip point
(-0.32 mV/K), the high pump's drop (-1.60 mV/K) and alpha (-1.2e-4 /K) are
the differences between the ff_cold and ff_hot fits, which share process and
supply, applied to the typical process. The trip point, alpha, the high
pump's drop, the mid pump's output resistance and the reservoir are taken as
independent of the supply. Process is not swept, so the ss_cold corner
(7.50 V from the model, 7.24 V from the transistors) lies below the -40 C,
1.62 V row of the first table.

The output level against supply and temperature is given below. Every point
meets the specification's window of 6.0 to 9.5 V.

===============  =======  ============  ========  =============  =========  ====
Temperature (C)  VDD (V)  Mid open (V)  Step (V)  Vmid peak (V)  Level (V)  Rows
===============  =======  ============  ========  =============  =========  ====
-40              1.62     3.73          0.058     3.051          7.40       met
-40              1.71     4.09          0.086     3.079          7.48       met
-40              1.80     4.45          0.114     3.108          7.57       met
-40              1.89     4.81          0.143     3.136          7.65       met
-40              1.98     5.17          0.171     3.164          7.74       met
27               1.62     3.84          0.068     3.040          7.64       met
27               1.71     4.20          0.096     3.068          7.72       met
27               1.80     4.56          0.125     3.097          7.80       met
27               1.89     4.92          0.153     3.125          7.89       met
27               1.98     5.28          0.181     3.153          7.97       met
85               1.62     3.93          0.077     3.030          7.84       met
85               1.71     4.29          0.105     3.059          7.93       met
85               1.80     4.65          0.134     3.087          8.01       met
85               1.89     5.01          0.162     3.115          8.09       met
85               1.98     5.37          0.190     3.144          8.18       met
===============  =======  ============  ========  =============  =========  ====

The edge and the fundamental against the load capacitance are given below.
The settled level does not depend on the load. The edge ratio falls below the
specification's 14 between 25 and 30 pF.

=========  =========  ========  ================  =====  ========  ===============  =============
Load (pF)  Level (V)  R C (us)  Stepped tau (us)  T/tau  Loss (%)  Fundamental (V)  Rows
=========  =========  ========  ================  =====  ========  ===============  =============
5          7.80       1.27      1.91              52.3   0.7       9.87             met
7.5        7.80       1.90      2.52              39.7   1.2       9.81             met
10         7.80       2.52      3.13              31.9   1.9       9.75             met
12.5       7.80       3.15      3.74              26.7   2.7       9.67             met
15         7.80       3.78      4.35              23.0   3.5       9.59             met
20         7.80       5.03      5.56              18.0   5.6       9.38             met
25         7.80       6.28      6.75              14.8   7.9       9.15             met
30         7.80       7.53      7.90              12.7   10.4      8.90             missed: T/tau
=========  =========  ========  ================  =====  ========  ===============  =============

The Vmid ripple against the reservoir size is given below. Below about
190 pF the one-cycle step lifts Vmid above the architecture's 3.3 V bound.

==============  ========  ===============  =============  =========  ============
Reservoir (pF)  Step (V)  Vmid ripple (V)  Vmid peak (V)  Level (V)  Rows
==============  ========  ===============  =============  =========  ============
100             0.626     0.651            3.598          9.28       missed: Vmid
200             0.313     0.326            3.285          8.36       met
300             0.209     0.217            3.181          8.05       met
500             0.125     0.130            3.097          7.81       met
750             0.084     0.087            3.055          7.68       met
1000            0.063     0.065            3.034          7.62       met
==============  ========  ===============  =============  =========  ============

5. Reference figures
====================

The model's tests check the reference's own equations with its design values
(5 V supply, 0.66 V drop, x = 0.015, N1 = 1, N2 = 2). Equations 6 and 7 give
Vmid = 8.43 V and 23.3 V, the figure of its section IV, and equation 10 gives
N1 = 1.15 for 20 V. Equation 12 agrees with equation 11 integrated
numerically. It gives a loss of 14.2 % at T/tau = 10, not the 9.1 % that the
text of section III.B quotes, and the model follows the equation.

6. Planted fault
================

The fault tests/faults/mid_pump_standard_diode.patch draws the mid pump's
output diode as a standard 5 V NMOS (nfet_g5v0d10v5) in place of the native
one. The project's row mid_pump_headroom holds the fitted open-circuit level
at 3.5 V or more at ss_cold, where the clean design gives 3.845 V. With the
fault the level falls to 3.203 V. In ``signoff run signoff/gaylift_pump.toml
--only faults -j 3`` the fault's own run reported the row missed at ss_cold,
in 192 s. The check's clean run of every row, the 16 drive samples included,
was not completed, so the faults check's own verdict has not been seen.
