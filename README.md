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
and every whole-macro bench simulates Magic's extraction of it with its wiring
capacitance. The other blocks are schematics with estimated wire loads. The
datasheet (doc/datasheet.rst) gives the macro's ports, modes, characteristics
and plots, and the Python model (model/pump.py, doc/model.rst) is fitted to
block runs at each corner and compared with a short whole-macro run.

The CI run of section 2 met every row of the table at every corner and
sample, and ended SIGNOFF PASS for both configurations: gaylift_pump with its
three planted faults caught, and hv_core with DRC clean, LVS matched, its
three rows met at the four corners and its layout fault caught. signoff's
status column reads "on the schematic" for the whole-macro rows because every
block other than hv_core is a schematic. The commits after that run changed
only documentation, the figures in signoff/pending and a message printed by
the Makefile; the CI run of commit ef53784 (2378 s, 255.9 CPU minutes,
drive runs 7.7 to 12.0 and modes runs up to 14.9 CPU minutes) printed the
same table.

The CI run printed the drive figures below, which have no limits in the
specification. Every drive run, at the four corners and in the 16 samples,
printed no fall of ready with its inputs steady (now a row of its own), and
the sequencer's outputs, Vmid, the plates and the outputs of the tt, ss_cold
and ff_cold runs were plotted with scripts/plot_run.py and showed one
wake-up and no restart.

| Figure | tt | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|
| drive.vmid_min_v, V | 2.88 | 2.88 | 2.91 | 2.87 |
| drive.vmid_max_v, V | 3.05 | 3.05 | 3.07 | 3.07 |
| drive.vmid_ripple_v, V | 0.064 | 0.038 | 0.081 | 0.094 |
| drive.node_min_v, V | -0.008 | -0.006 | -0.010 | -0.011 |
| drive.plate_min_v, V | -0.43 | -0.38 | -0.39 | -0.44 |
| drive.cascode_margin_v, V | 1.48 | 1.50 | 1.55 | 1.32 |
| drive.ready_falls | 0 | 0 | 0 | 0 |
| drive CPU time, min | 7.8 | 9.1 | 11.6 | 6.8 |

The 16 samples at tt took 7.3 to 9.6 CPU minutes each and printed plate
levels down to -0.44 V. The whole run took 2302 s on 8 cores and 245.6 CPU
minutes of ngspice (236.9 in gaylift_pump, of which 171 in the 20 drive runs,
and 8.7 in hv_core), against the plan's 6 CPU minutes a drive run and 200 in
all; doc/failures/drive_cpu_time.rst gives the profile and the attempts.
The modes bench took 13.4 CPU minutes at ff_cold against its 12, the idle
bench 6.2 and the model bench's whole-macro run up to 3.4 against 2. These
budgets stay in signoff/pending. So does the plates' dip of about
-0.43 V for 2 ns at a restart (doc/failures/plate_below_ground_at_restart.rst).

doc/failures/ keeps a short note on each design failure met so far, with its
cause and fix, and doc/design_review.rst keeps the review of the plan and of
the first circuit.

## 6. Tools

ngspice, Magic, Netgen and KLayout (DRC, LVS and extraction through signoff),
Yosys (with the sky130_fd_sc_hd Liberty of the PDK), Icarus Verilog,
OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with NumPy, pytest and
matplotlib, and the SKY130 PDK under $PDK_ROOT. The EDA tools come with the
machine image, and .ci/run checks that each is present and installs the
Python packages it needs. scripts/plot_run.py plots the sequencer's outputs,
Vmid, the plates and the outputs of a whole-macro run from its raw file.
