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

The table below is signoff's spec/table.md of the CI run of commit 555f75b.
Every whole-macro figure comes from the extracted high-voltage core (Magic's
extraction of layout/hv_core.tcl with its wiring capacitance, each MIM's plate
coupling counted once and the kit's deep n-well capacitance on each junction) and
the other blocks' schematics with estimated wire loads, the sequencer with the
project's own flip-flops. The logic rows come from Icarus and the stock OpenROAD flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settled output high level, lower side | at least 6 | 7.1148 | V | ss_cold | 7.1148 | 7.6133 | met on the schematic |
| Difference of the two sides' settled high levels under mismatch | at most 2 | 0.29615 | % | tt sample 3 | 0.015349 | 0.29615 | met on the schematic |
| Highest output level in the measured period, either side | at most 9.5 | 7.6233 | V | ff_hot | 7.1327 | 7.6233 | met on the schematic |
| Largest gate-source or gate-drain voltage of any 5 V MOS device | at most 5.5 | 4.6678 | V | ff_hot | 4.12 | 4.6678 | met on the schematic |
| Largest drain-source, drain-body or source-body voltage of any 5 V MOS device | at most 10.5 | 7.9969 | V | ff_hot | 7.6419 | 7.9969 | met on the schematic |
| Largest voltage across any capacitor of the kit | at most 5 | 4.0276 | V | ff_hot | 3.5296 | 4.0276 | met on the schematic |
| Drive period over the rising edge's time constant, worse side | at least 14 | 28.96 |  | tt | 28.96 | 31.025 | met on the schematic |
| Output fall time from 90 % to 10 % at reset | at most 1 | 0.20696 | us | ss_cold | 0.10493 | 0.20696 | met on the schematic |
| Power-down release to 90 % of the settled output | at most 50 | 15.819 | us | ss_cold | 11.28 | 15.819 | met on the schematic |
| Average supply current over the measured drive period | at most 60 | 41.633 | uA | tt | 41.633 | 41.633 | met on the schematic |
| Supply current in power-down, sequencer included | at most 200 | 39.863 | nA | ff_hot | 39.863 | 39.863 | met on the schematic |
| Output leakage in high-impedance mode with 6 V held on the electrode | at most 1 | 0.094576 | nA | tt temp=85 | 0.015739 | 0.094576 | met on the schematic (stretch) |
| Amplitude of the 10 kHz fundamental of outp minus outn | at least 8 | 9.2628 | V | tt | 9.2628 | 9.2628 | met on the schematic |
| Amplitude of the 10 kHz fundamental of outp minus outn, every corner | at least 6.97 | 8.8436 | V | ss_cold | 8.8436 | 9.4763 | met on the schematic |
| Power-down release to the reference within 1 % of its final value | at most 10 | 2.699 | us | ss_cold | 2.1832 | 2.699 | met on the schematic |
| Phase margin of the reference amplifier's loop | at least 45 | 85.765 | deg | tt | 85.765 | 86.538 | met |
| Vmid overshoot after a 30 uA load step | at most 25 | 31.163 | % | tt | 17.622 | 31.163 | missed on the schematic |
| Model's settled output against the transistors' | at most 10 | 1.6966 | % | ff_hot | 0.30178 | 1.6966 | met on the schematic |
| Mismatches between the sequencer and its reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing, DRC and antenna violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 | 5.872 | ns | tt | 5.872 | 5.872 | met |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 | 0.137 | ns | tt | 0.137 | 0.137 | met |
| Vmid trip point at level 00 against its 2.4 V set point, absolute | at most 3 | 1.5152 | % | ff_hot | 0.26517 | 1.5152 | met on the schematic |
| Vmid trip point at level 01 against its 2.7 V set point, absolute | at most 3 | 1.5152 | % | ff_hot | 0.26515 | 1.5152 | met on the schematic |
| Vmid trip point at level 10 against its 3.0 V set point, absolute | at most 3 | 1.8053 | % | ff_hot | 0.52017 | 1.8053 | met on the schematic |
| Vmid trip point at level 11 against its 3.2 V set point, absolute | at most 3 | 1.8277 | % | ff_hot | 0.57288 | 1.8277 | met on the schematic |
| Highest output of hv_core alone with Vmid at 3.5 V | at most 9.5 | 8.9534 | V | ff_hot | 8.5702 | 8.9534 | met on the schematic |
| Largest gate voltage of any 5 V MOS device with Vmid at 3.5 V | at most 5.5 | 4.9073 | V | ff_hot | 4.6426 | 4.9073 | met on the schematic |
| Largest drain or junction voltage of any 5 V MOS device with Vmid at 3.5 V | at most 10.5 | 9.3241 | V | ff_hot | 9.1324 | 9.3241 | met on the schematic |
| Largest voltage across any capacitor of hv_core with Vmid at 3.5 V | at most 5 | 4.7817 | V | ff_hot | 4.537 | 4.7817 | met on the schematic |
| Mid pump's open-circuit level, fitted from its block run | at least 3.5 | 3.8551 | V | ss_cold | 3.8551 | 3.8551 | met on the schematic |
| Flip-flop and latch outputs changed away from their clock and asynchronous inputs, supply-loss cases while VDD is at or above 1.5 V | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Gate stress, output pumped high, power_down raised as VDD falls through 1.5 V | at most 5.5 | 4.6213 | V | ff_hot | 4.3377 | 4.6213 | met on the schematic |
| Gate stress, output pumped high, VDD lost with power_down never raised | at most 5.5 | 4.6213 | V | ff_hot | 4.3475 | 4.6213 | met on the schematic |
| Gate stress, 5.0 V held on outp in high-impedance power-down as VDD is lost | at most 5.5 | 4.9927 | V | ff_hot | 4.5 | 4.9927 | met on the schematic |
| Settled gate stress with VDD absent and 5.0 V held on outp | at most 5.5 | 4.9986 | V | ff_hot | 4.8122 | 4.9986 | met on the schematic |
| Settled gate stress with VDD absent and 6 V held on outp, outside the datasheet's rule | at most 5.5 | 5.9983 | V | ff_hot | 5.7513 | 5.9983 | missed on the schematic (stretch) |
| Drain stress, VDD lost, power_down raised as VDD falls through 1.5 V | at most 10.5 | 7.9602 | V | ff_hot | 7.8342 | 7.9602 | met on the schematic |
| Drain stress, VDD lost, VDD lost with power_down never raised | at most 10.5 | 7.9602 | V | ff_hot | 7.8342 | 7.9602 | met on the schematic |
| Drain stress, VDD lost, 6 V held on outp in high-impedance power-down | at most 10.5 | 6.0035 | V | ff_hot | 6.0019 | 6.0035 | met on the schematic |
| Drain stress, VDD lost, 5.0 V held on outp in high-impedance power-down | at most 10.5 | 5.0028 | V | ff_hot | 5.0015 | 5.0028 | met on the schematic |
| Capacitor stress, VDD lost, power_down raised as VDD falls through 1.5 V | at most 5 | 3.9822 | V | ff_hot | 3.8801 | 3.9822 | met on the schematic |
| Capacitor stress, VDD lost, VDD lost with power_down never raised | at most 5 | 3.9822 | V | ff_hot | 3.8969 | 3.9822 | met on the schematic |
| Capacitor stress, VDD lost, 6 V held on outp in high-impedance power-down | at most 5 | 2.5679 | V | ff_hot | 2.4775 | 2.5679 | met on the schematic |
| Capacitor stress, VDD lost, 5.0 V held on outp in high-impedance power-down | at most 5 | 2.5679 | V | ff_hot | 2.4775 | 2.5679 | met on the schematic |
| Falls of ready in the drive run while power_down and hiz are steady | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Falls of ready in the modes run away from its own mode changes | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Flip-flop and latch outputs changed away from their clock and asynchronous inputs, drive run | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| High-pump plate cycles missing against the clock's count, drive run | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Flip-flop and latch outputs changed away from their clock and asynchronous inputs, modes run | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Flip-flop and latch outputs changed away from their clock and asynchronous inputs, power-down run | at most 0 | 0 |  | ff_hot | 0 | 0 | met on the schematic |
| Flip-flop and latch outputs changed away from their clock and asynchronous inputs, high-impedance run | at most 0 | 0 |  | tt temp=27 | 0 | 0 | met on the schematic |
| High-pump plate cycles missing against the clock's count, modes run | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Flip-flop and latch outputs changed away from their clock and asynchronous inputs, model's macro run | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| High-pump plate cycles missing against the clock's count, model's macro run | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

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

The results table of section 2 is from the CI run of commit 555f75b, on the
new corners (ss_cold with capacitors low, the fast corners high). Every
binding row of the specification was met except regulator_stability, which
read 17.6 to 31.2 % (31.2 % at tt): the Vmid loop's rebound after the load
step is the beat of the skip pattern against a dip of only 20 to 23 mV
(doc/failures/midloop_step_windows.rst). The 16 samples at tt settled between
6.67 V (sample 15, 8.27 V of fundamental) and 7.76 V, a spread that no row
judges. Every drive, modes and model run printed ready_falls 0 and no
missing plate cycle, and the state count found no flip-flop or latch output
changed away from its clock and asynchronous inputs in any whole-macro run.
It takes the sequencer's count released by power_down within a few
nanoseconds of the first gated clock edge, like data within the setup
window, as a cause; signoff/pending keeps that race as a design item. The
figures below are from the same run.

| Figure | tt | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|
| drive.vmid_min_v, V | 2.89 | 2.93 | 2.91 | 2.89 |
| drive.vmid_max_v, V | 3.06 | 3.03 | 3.09 | 3.05 |
| drive.vmid_ripple_v, V | 0.063 | 0.033 | 0.089 | 0.099 |
| drive.node_min_v, V | -0.007 | -0.006 | -0.008 | -0.009 |
| drive.plate_min_v, V | -0.41 | -0.34 | -0.39 | -0.44 |
| drive.cascode_margin_v, V | 1.48 | 1.57 | 1.51 | 1.30 |
| drive.supply_ua, uA | 41.6 | 39.0 | 41.8 | 75.0 |
| drive CPU time, min | 19.9 | 20.3 | 34.5 | 21.5 |

Every whole-macro bench counts, with scripts/state_changes.py, the output
changes of every flip-flop and latch that no clock edge, data or asynchronous
input explains, and each side's missing high-pump plate cycles against the
clock's count, as rows of their own. The project's flip-flops close each
storage loop through a weak keeper and take both latches' gates from a local
clock pair, the whole-macro benches bound the time step at 20 ns, and the
skip latches take the comparator's decision through a buffer
(doc/failures/latch_flips_step_control.rst, own_flip_flop_falling_edge.rst,
skip_latch_kickback.rst). The kit's dfrtp_1 and dfstp_1, simulated from
Magic's extraction of their layouts (`make SEQUENCER_FLOPS=kit`), hold only
with chgtol = 1e-16, which a CI run cannot afford, so the sequencer is
simulated with the project's flip-flops. The supply-loss discharge is drawn
in the core. signoff/pending lists each missed row and budget with its
figures.

The drive runs took 18.1 to 34.5 CPU minutes each in that run, eight side by
side on 8 cores, and the 20 of them 409.9 CPU minutes; the whole run took
5708 s and 619.3 CPU minutes, with a printed 2-core projection of 313.1
minutes, against the plan's 5.5 a run, 180 in all and 100 minutes on 2
cores. Alone on the same machine the drive run at tt took 12.3 CPU minutes
(signoff sim on the tree of commit 60ebe76), about 1.5 times fewer than
beside seven others (doc/failures/drive_cpu_time.rst). The CI log prints each run's and each bench's CPU time, the total and
the 2-core projection (scripts/cpu_times.py).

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
