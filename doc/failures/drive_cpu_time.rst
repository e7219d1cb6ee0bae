Drive bench over its CPU budget
===============================

Seen in every CI run since the first circuit: the drive bench takes more than
the plan's 6 CPU minutes a run, and its 20 runs (four corners and the 16
samples at tt) more than the 200 CPU minutes that the plan allows the whole
CI run. A drive run at tt took 463 s alone on an otherwise idle 8-core
machine (``signoff sim signoff/gaylift_pump.toml drive --corner tt --samples
0``, ngspice's ``rusage all``). With eight runs side by side it took 9.7 to
15.3 CPU minutes a run in the CI run of commit 61fd9fd, and 6.8 to 11.6 (7.8
at tt) in the CI run of commit 0345bfe, whose 20 drive runs took 171 of its
245.6 CPU minutes.

Profile. The same tt run, from its ``rusage all``:

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - accepted / rejected time points
     - 31,712 / 11,402
   * - Newton iterations
     - 217,494 (5.0 a time point tried)
   * - device load / factor / solve time
     - 330 / 62 / 17 s of 461 s
   * - MOS instances (sequencer, clock driver, regulator, core, reference, mid pump, bench buffers)
     - 830 (369, 255, 114, 93, 47, 23, 24), with 465 capacitors

The time points are spread evenly over the 160 us: about 2,000 in each 10 us,
about 100 in each 500 ns clock period, of which about 26 fall within 20 ns of
each clock edge, where the clock gate, non-overlap loop, delay stages, plate
drivers, level shifters and pump nodes switch one after the other. The bench's
length is fixed by its definition in the plan (wake-up at 10 us, the measured
period from 60 to 160 us), and the device count by the blocks, the sequencer
being its synthesised netlist at transistor level.

Cause. About 32,000 time points of a circuit with 830 MOS instances, each
point needing about five Newton iterations of 1.5 ms of device evaluation.
Eight runs side by side make each iteration 1.3 to 3 times slower again.

Attempts. Each option was appended to ``reltol=1e-3 method=trap klu`` in a
copy of the tt run folder, with the run cut to its first 30 us (wake-up and
the first 20 us of pumping), and run with plain ``ngspice -b`` next to the
others. Newton iterations, which do not depend on the machine's load:

.. list-table::
   :header-rows: 1

   * - option
     - iterations
     - change
   * - none
     - 33,876
     -
   * - itl4=30
     - 33,876
     - 0 (the rejected points are truncation-error rejections, not failed Newton solves)
   * - gmin=1e-10
     - 33,829
     - 0
   * - vntol=1e-5
     - 32,902
     - -3 %
   * - abstol=1e-10
     - 33,591
     - -1 % (and 0.1 nA is the scale of the high-impedance leakage)
   * - xmu=0.45
     - 32,503
     - -4 %
   * - chgtol=1e-15
     - 41,267
     - +22 %
   * - bypass=1
     - 34,174
     - +1 %, with 23 % less time; in a whole drive run at tt on the schematic core it moved drive.supply_ua from 40.0 to 29.3 uA
   * - trtol=10
     - 25,994
     - -23 %
   * - trtol=12
     - 24,070
     - -29 %
   * - trtol=10, time-step bound 100 ns
     - 25,626
     - -24 %

Earlier attempts, each recorded in the pending list's row: gear integration
(twice the Newton iterations of trapezoidal, dropped), no print step forcing
the time step (kept), KLU (kept), the sequencer's clock stopped after wake-up
(no fewer time points), and trtol = 14 (a false restart at ss_passives_low,
trtol_false_restart.rst).

The truncation tolerance is the one option that moves the cost, and it moves
the figures with it. The whole drive run at tt, from ``signoff sim`` with each
option set in a copy of the configuration:

.. list-table::
   :header-rows: 1

   * - trtol
     - iterations
     - supply_ua
     - voh_min_v
     - fundamental_v
   * - 4
     - 314,015
     - 42.89
     - 7.425
     - 9.238
   * - 7 (default, kept)
     - 217,494
     - 42.60
     - 7.432
     - 9.247
   * - 10
     - 159,062
     - 40.58
     - 7.511
     - 9.336

At trtol = 10 the run took 27 % fewer iterations and printed no false restart
at the four corners and at ss_passives_low and ff_hot_low_supply, but its
supply current was 5 % below the figure of the tighter runs and its levels
1 % above, both on the optimistic side. The default was kept.

Later, on the tree with the flip-flops' weak keepers and a run cut to its
first 30 us at tt (``signoff sim`` of a copy of the drive bench, Newton
iterations): the clock source's ramps lengthened from 2 to 10 ns, so that
each of its four breakpoints a period leaves a longer step to restart from,
took 38,780 iterations against 42,287, and 20 ns ramps 36,983; the kit
buffer turns the 10 ns ramps into 1.4 ns rising and 2.2 ns falling edges at
the pin, and the benches now use them. A 20 ns bound on the time step in
place of 50 ns, which the weak keepers need, added under 1 % (39,059). A
clock source without breakpoints took 26,496 iterations but stepped over
whole clock edges (doc/failures/latch_flips_step_control.rst), and device
bypass changed the supply current, as above.

On a quiet machine. The drive run at tt on the tree of commit 60ebe76
(``signoff sim signoff/gaylift_pump.toml drive --corner tt --samples 0``,
alone on the 8-core machine) took 735.6 s, 12.3 CPU minutes: 152,458 Newton
iterations over 22,971 accepted and 8,257 rejected time points, 558.2 s of
device load, 80.9 s of factoring and 22.4 s of solving, so 4.8 ms an
iteration, 3.7 ms of it in the devices. The macro now holds 876 MOS
instances (sequencer 385, clock driver 263, regulator 112, core 76,
reference 24, mid pump 16) and the bench's buffers 36. The same run took
18.3 CPU minutes in the CI run of commit 46e7e28, so the CPU minutes of a CI
log, with eight runs side by side, are about 1.5 times those of a quiet
machine; a 40 us cut of it took about 8.8 ms an iteration with seven runs
side by side.

Where the points fall, from the same run's time vector: 94 accepted points
in each 500 ns clock period of the measured period and 100 during the
wake-up. About 47 fall within 60 ns after the clock's rising edge (clock
gate, phase 2 falling, the delay stages, phase 1 rising, the plate drivers
and the pump), about 40 within 70 ns after its falling edge, and one every
20 ns between, at the step bound. Between the edges the trapezoidal rule
leaves a point-to-point ringing on the stiff nodes (7 mV on ck1_b, 2 mV on
a plate line) that does not decay but stays within the truncation tolerance.

Damping that ringing, on a cut of the same run to its first 40 us (wake-up
and 18 us of drive) with seven runs side by side, Newton iterations:

.. list-table::
   :header-rows: 1

   * - integration
     - accepted / rejected points
     - iterations
     - change
   * - trapezoidal (kept)
     - 7,672 / 2,614
     - 50,824
     -
   * - xmu = 0.45
     - 7,048 / 2,718
     - 52,878
     - +4.0 %
   * - xmu = 0.4
     - 6,706 / 2,708
     - 51,195
     - +0.7 %
   * - xmu = 0.3
     - 6,593 / 2,822
     - 53,048
     - +4.4 %
   * - xmu = 0.2
     - 6,726 / 2,954
     - 54,618
     - +7.5 %
   * - gear
     - 12,285 / 5,345
     - 95,390
     - +88 %

Damping takes up to 14 % fewer accepted points, but each point then needs
more iterations and more points are rejected, so none was kept.

Fix. None within the options: the budget needs about half the device
evaluations of the present run. What would reach it is a change of the
circuit or of the bench's definition (fewer transistors on the clock's path,
the sequencer's netlist as a behavioural model in the whole-macro benches,
a shorter run before the measured period), each of which the plan rules out
or would have to change. The rows drive_cpu_time and ci_time stay in
signoff/pending with these figures.
