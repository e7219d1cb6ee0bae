# gaylift_pump

gaylift_pump is a hard macro for a SKY130 microcontroller that drives a
differential high-voltage square wave onto the two electrodes of an
electrostatic MEMS resonator. A first Dickson pump lifts the 1.62 to 1.98 V
supply to a mid voltage Vmid of 3.0 V, regulated by skipping whole mid-pump
cycles while a clocked comparator finds Vmid above its set point. The mid pump
is two equal halves clocked half a period apart, each skipped on its own
decision, so one packet moves Vmid by at most 0.1 V. Level
shifters powered from Vmid swing the plates of a second Dickson pump for each side, so each output
settles near Vmid (1 + 2 alpha) - 3 Vd, 7 to 8 V, into 10 pF at a 10 kHz drive.
Each output is pulled to ground by a stacked, non-floating NMOS switch while
the other side pumps, and either can be released to high impedance. A
SystemVerilog sequencer orders reset release, pump enable and the
high-impedance mode.

## 1. Block diagram

The signal flow is shown below.

```
 power_down, hiz, drive --> sequencer --> enables, run_p/n, reset_p/n, precharge, ready
 clk --------------------> clock_driver --two plate pairs on gated VDD, each skipped--> mid_pump (two halves) --vmid--> hv_core
                                |  '- phase and feed lines p/n (1.8 V) -------------------> hv_core
 reference --vref--> mid_regulator (divider taps set by level, comparator, two latches) --skip, skip_shifted--> clock_driver
 hv_core: per side, level shifters -> high pump -> outp/outn, stacked reset switch, vcas hold
```

The blocks are one SPICE file each in cells/, the sequencer is rtl/sequencer.sv,
and cells/gaylift_pump.spice holds only their instances.

The macro's ports are listed in the table below. Logic inputs are 1.8 V CMOS.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| clk | input | 2 MHz clock, may keep running in power-down |
| power_down | input | asynchronous, high holds the macro off, high while vdd ramps |
| hiz | input | high releases both outputs after an 8-cycle output reset, low while vdd ramps |
| drive | input | 10 kHz, high pumps outp and resets outn, low the reverse |
| level_1, level_0 | input | Vmid set point level[1:0]: 00 2.4 V, 01 2.7 V, 10 3.0 V (the specification's rows), 11 3.2 V; may change at any time |
| outp, outn | output | 0 V or the high level, 10 pF each |
| ready | output | high once the wake-up sequence has finished |

## 2. Results

<!-- results: written by scripts/results_table.py -->

The table below is signoff's spec/table.md of the CI run of 2026-12-23 on commit 0345bfe (bash .ci/run in a clean clone with an empty HOME).
Every whole-macro figure comes from the extracted high-voltage core (Magic's
extraction of layout/hv_core.tcl with its wiring capacitance) and the other blocks'
schematics with estimated wire loads. The logic rows come from Icarus and the stock
OpenROAD flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settled output high level, lower side | at least 6 | 7.1619 | V | ss_cold | 7.1619 | 7.5669 | met on the schematic |
| Difference of the two sides' settled high levels under mismatch | at most 2 | 0.49238 | % | tt sample 16 | 0.020337 | 0.49238 | met on the schematic |
| Highest output level in the measured period, either side | at most 9.5 | 7.5896 | V | ff_hot | 7.1995 | 7.5896 | met on the schematic |
| Largest gate-source or gate-drain voltage of any 5 V MOS device | at most 5.5 | 4.6743 | V | ff_hot | 4.2028 | 4.6743 | met on the schematic |
| Largest drain-source, drain-body or source-body voltage of any 5 V MOS device | at most 10.5 | 8.0048 | V | tt | 7.8417 | 8.0048 | met on the schematic |
| Largest voltage across any capacitor of the kit | at most 5 | 4.0553 | V | ff_hot | 3.7074 | 4.0553 | met on the schematic |
| Drive period over the rising edge's time constant, worse side | at least 14 | 27.896 |  | ff_cold | 27.896 | 33.176 | met on the schematic |
| Output fall time from 90 % to 10 % at reset | at most 1 | 0.2172 | us | ss_cold | 0.10137 | 0.2172 | met on the schematic |
| Power-down release to 90 % of the settled output | at most 50 | 12.824 | us | ss_cold | 11.318 | 12.824 | met on the schematic |
| Average supply current over the measured drive period | at most 60 | 42.604 | uA | tt | 42.604 | 42.604 | met on the schematic |
| Supply current in power-down, sequencer included | at most 200 | 38.017 | nA | ff_hot | 38.017 | 38.017 | met on the schematic |
| Output leakage in high-impedance mode with 6 V held on the electrode | at most 1 | 0.090563 | nA | tt temp=85 | 0.012081 | 0.090563 | met on the schematic (stretch) |
| Amplitude of the 10 kHz fundamental of outp minus outn | at least 8 | 9.247 | V | tt | 9.247 | 9.247 | met on the schematic |
| Amplitude of the 10 kHz fundamental of outp minus outn, every corner | at least 6.97 | 8.9382 | V | ff_cold | 8.9382 | 9.3967 | met on the schematic |
| Power-down release to the reference within 1 % of its final value | at most 10 | 3.046 | us | ss_cold | 1.8471 | 3.046 | met on the schematic |
| Phase margin of the reference amplifier's loop | at least 45 | 85.189 | deg | ff_hot | 85.189 | 87.328 | met |
| Vmid overshoot after a 30 uA load step | at most 25 | 1.3779 | % | ff_cold | 0 | 1.3779 | met on the schematic |
| Model's settled output against the transistors' | at most 10 | 1.9609 | % | ff_hot | 0.20131 | 1.9609 | met on the schematic |
| Mismatches between the sequencer and its reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing, DRC and antenna violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 | 5.872 | ns | tt | 5.872 | 5.872 | met |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 | 0.137 | ns | tt | 0.137 | 0.137 | met |
| Mid pump's open-circuit level, fitted from its block run | at least 3.5 | 3.835 | V | ss_cold | 3.835 | 3.835 | met on the schematic |
| Falls of ready in the drive run while power_down and hiz are steady | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Falls of ready in the modes run away from its own mode changes | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

<!-- end of results -->

## 3. Use

The two commands are these:

    make drive     # the drive bench at tt, nominal sample only, through signoff sim
    make test      # build from source, unit tests, and signoff run, whole

`make` synthesises the sequencer with Yosys to sky130_fd_sc_hd cells and writes
its SPICE netlist to build/sequencer/ (generated, never committed), with the
project's own flip-flops in place of the kit's; `make clean` followed by
`make SEQUENCER_FLOPS=kit` writes it with the kit's dfrtp_1 and dfstp_1 from
Magic's extraction of their layouts instead, which hold their state only with
chgtol = 1e-16 (section 5). Every bench can be run alone as `make BENCH`
(drive, modes, model, supply_loss, reset, idle, hiz, startup, refloop,
midloop, midpump, clockdrv, hvcore). The whole-macro benches take several CPU
minutes each (section 5). `make logic-bench`, `make logic-reset` and
`make logic-flow` run the sequencer's Icarus testbench, its reset test and the
stock OpenROAD flow.

The records kept outside CI are these:

| Target | Record |
|---|---|
| `make crossings` | block benches at the specification's crossings (doc/crossings.rst) |
| `make offsets` | drive and reset benches with their edge stepped over one clock period |
| `make levels` | the whole macro at every level and corner, with the model beside it (doc/levels.rst) |
| `make supply-loss-corners` | the supply-loss bench at ss_cold and ff_cold |
| `make model-sweeps` | the Python model over supply, temperature, load and reservoir (doc/model.rst) |

## 4. Sign-off

The project needs the `signoff` command (installed on the design machines at
/usr/local/bin/signoff), which runs the benches at the locked corners and holds
each figure to the specification. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is listed in signoff/pending,
which CI prints at the end of every run.

| File | Contents |
|---|---|
| signoff/gaylift_pump.toml | the configuration of kind models: cells, benches, planted faults |
| signoff/gaylift_pump.limits.toml | the locked corners and limits, an exact copy |
| signoff/hv_core.toml | the drawn high-voltage core alone: DRC, LVS, extraction, its own rows and layout fault |
| signoff/pending | every figure and budget still missed, with its best value and attempts |
| crossings/crossings.toml | the crossing corners, run outside CI by `make crossings` |

`make test` runs both configurations. CI (.ci/run) then prints the CPU time of
every ngspice run and writes the datasheet's plots of that run to
build/datasheet/ with scripts/datasheet_plots.py.

## 5. State of the design

The high-voltage core (hv_core) is drawn by layout/hv_core.tcl in Magic from the
kit's device generators, its two sides one cell placed twice as mirror images,
each junction's deep n-well tied to its anode. Every whole-macro bench
simulates Magic's extraction of it with its wiring capacitance, with each
MIM's plate coupling counted once and the kit's deep n-well capacitance on
each anode (scripts/junction_netlist.py). The other blocks are schematics with
estimated wire loads, and the sequencer is simulated with the project's own
flip-flops. The level input selects one of four compensated divider taps.
The datasheet (doc/datasheet.rst) gives the macro's ports, modes,
characteristics, supply current by block and plots, and the Python model
(model/pump.py, doc/model.rst) is fitted to block runs at each corner and
compared with a short whole-macro run.

The results table of section 2 is from the CI run of commit 0345bfe, before
the locked corners changed (ss_cold with capacitors low, the fast corners
high) and before this round of the design; no CI run of the present tree has
finished yet. The CI run of commit 756e9a8, on the new corners, gave the
figures below from its finished runs. Every binding row of the specification
that it reached was met (output level 7.11 V at ss_cold to 7.62 V at ff_hot,
side match at most 0.56 % in the 16 samples, edge ratio at least 29.6 at the
corners, wake-up at most 15.8 us, 43.4 uA at tt, fundamental 9.23 V at tt and
at least 8.84 V at the corners, reset fall at most 0.21 us, reference
start-up at most 2.7 us, phase margin at least 85.8 deg, the modes run's
stress at most 4.71 V of gate, 7.95 V of drain and 4.04 V of capacitor,
45.2 nA in power-down at ff_hot), except
regulator_stability, which read 33.4 % at tt. The 16 samples at tt settled
between 6.38 V (sample 6, 7.92 V of fundamental) and 7.85 V, a spread that no
row judges. The own rows on the stray flip-flop changes and the missing
plate cycles failed in several runs, every finished drive and modes run
printed ready_falls 0, and the comparator's trip was within 0.85 % of its set
point at tt and ss_cold. signoff/pending lists each missed row with its
figures.

| Figure | tt | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|
| drive.vmid_min_v, V | 2.90 | 2.90 | 2.93 | 2.88 |
| drive.vmid_max_v, V | 3.06 | 3.04 | 3.09 | 3.07 |
| drive.vmid_ripple_v, V | 0.065 | 0.038 | 0.089 | 0.100 |
| drive.node_min_v, V | -0.008 | -0.006 | -0.011 | -0.011 |
| drive.plate_min_v, V | -0.41 | -0.38 | -0.41 | -0.45 |
| drive.cascode_margin_v, V | 1.52 | 1.57 | 1.53 | 1.31 |
| drive.state_changes | 2 | 9 | 0 | 1 |
| drive.missing_cycles | 0 | 1 | 0 | 0 |
| drive CPU time, min | 23.5 | 25.4 | 31.8 | 21.0 |

Every whole-macro bench counts, with scripts/state_changes.py, the output
changes of every flip-flop and latch that no clock edge, data or asynchronous
input explains, and each side's missing high-pump plate cycles against the
clock's count, as rows of their own. The kit's dfrtp_1 and dfstp_1, simulated
from Magic's extraction of their layouts (`make SEQUENCER_FLOPS=kit`),
restarted a side three times in the drive run at tt with ngspice's default
charge tolerance, and held with chgtol = 1e-16 at 1.6 times the Newton
iterations, which a CI run cannot afford; the project's own flip-flops take
data at the falling clock edge now and then
(doc/failures/latch_flips_step_control.rst,
doc/failures/own_flip_flop_falling_edge.rst). Both stay open in
signoff/pending, with the supply-loss discharge that is simulated on the
schematic but not drawn, the CPU budgets and the plates' dip at a restart.

The drive runs took 19.9 to 31.8 CPU minutes each in that run, eight side by
side on 8 cores at about 7 ms a Newton iteration, and the 20 of them 449 CPU
minutes; the whole run took 5877 s and 658.8 CPU minutes, with a printed
2-core projection of 332.7 minutes, against the plan's 5.5 a run, 180 in all
and 100 minutes on 2 cores. The CI log prints each run's and each bench's CPU
time, the total and the 2-core projection (scripts/cpu_times.py).

doc/failures/ keeps a short note on each design failure met so far, with its
cause and fix, and doc/design_review.rst keeps the reviews of the plan, of
the first circuit and of the macro as built.

## 6. Tools

ngspice, Magic, Netgen and KLayout (DRC, LVS and extraction through signoff),
Yosys (with the sky130_fd_sc_hd Liberty of the PDK), Icarus Verilog,
OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with NumPy, pytest and
matplotlib, and the SKY130 PDK under $PDK_ROOT. The EDA tools come with the
machine image, and .ci/run checks that each is present and installs the
Python packages it needs. scripts/plot_run.py plots the sequencer's outputs,
Vmid, the plates and the outputs of a whole-macro run from its raw file.
