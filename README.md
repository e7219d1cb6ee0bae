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
 reference --vref--> mid_regulator (divider, comparator, two latches) --skip, skip_shifted--> clock_driver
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
| outp, outn | output | 0 V or the high level, 10 pF each |
| ready | output | high once the wake-up sequence has finished |

## 2. Results

<!-- results: written by scripts/results_table.py -->

The table below is signoff's spec/table.md of the CI run of 2026-12-23 on commit 898f3e4 (bash .ci/run in a clean clone with an empty HOME, 2818 s on 8 cores, 337 CPU minutes of ngspice, SIGNOFF OPEN). Every analog figure comes
from the schematic (transistor netlists with estimated wire loads), because no block is
drawn yet. The logic rows come from Icarus and the stock OpenROAD flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settled output high level, lower side | at least 6 | 7.249 | V | ss_cold | 7.249 | 7.8202 | met on the schematic |
| Difference of the two sides' settled high levels under mismatch | at most 2 | 0.34555 | % | tt sample 16 | 0.0020101 | 0.34555 | met on the schematic |
| Highest output level in the measured period, either side | at most 9.5 | 7.8651 | V | ff_hot | 7.3129 | 7.8651 | met on the schematic |
| Largest gate-source or gate-drain voltage of any 5 V MOS device | at most 5.5 | 4.6333 | V | ff_hot | 4.1197 | 4.6333 | met on the schematic |
| Largest drain-source, drain-body or source-body voltage of any 5 V MOS device | at most 10.5 | 8.1354 | V | ff_hot | 7.801 | 8.1354 | met on the schematic |
| Largest voltage across any capacitor of the kit | at most 5 | 4.193 | V | ff_hot | 3.7662 | 4.193 | met on the schematic |
| Drive period over the rising edge's time constant, worse side | at least 14 | 25.582 |  | ff_cold | 25.582 | 28.995 | met on the schematic |
| Output fall time from 90 % to 10 % at reset | at most 1 | 0.21846 | us | ss_cold | 0.10062 | 0.21846 | met on the schematic |
| Power-down release to 90 % of the settled output | at most 50 | 12.821 | us | ss_cold | 11.789 | 12.821 | met on the schematic |
| Average supply current over the measured drive period | at most 60 | 36.347 | uA | tt | 36.347 | 36.347 | met on the schematic |
| Supply current in power-down, sequencer included | at most 200 | 36.912 | nA | ff_hot | 36.912 | 36.912 | met on the schematic |
| Output leakage in high-impedance mode with 6 V held on the electrode | at most 1 | 0.11081 | nA | tt temp=85 | 0.036727 | 0.11081 | met on the schematic (stretch) |
| Amplitude of the 10 kHz fundamental of outp minus outn | at least 8 | 9.4537 | V | tt | 9.4537 | 9.4537 | met on the schematic |
| Amplitude of the 10 kHz fundamental of outp minus outn, every corner | at least 6.97 | 8.9695 | V | ss_cold | 8.9695 | 9.6823 | met on the schematic |
| Power-down release to the reference within 1 % of its final value | at most 10 | 3.0737 | us | ss_cold | 1.8131 | 3.0737 | met on the schematic |
| Phase margin of the reference amplifier's loop | at least 45 | 85.189 | deg | ff_hot | 85.189 | 87.328 | met |
| Vmid overshoot after a 30 uA load step | at most 25 | 38.718 | % | ss_cold | 0 | 38.718 | missed on the schematic |
| Model's settled output against the transistors' | at most 10 |  | % |  |  |  | not measured |
| Mismatches between the sequencer and its reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing, DRC and antenna violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 | 5.872 | ns | tt | 5.872 | 5.872 | met |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 | 0.137 | ns | tt | 0.137 | 0.137 | met |

<!-- end of results -->

## 3. Use

The two commands are these:

    make drive     # the drive bench at tt, nominal sample only, through signoff sim
    make test      # build from source, unit tests, and signoff run, whole

`make` synthesises the sequencer with Yosys to sky130_fd_sc_hd cells and writes
its SPICE netlist to build/sequencer/ (generated, never committed). Every bench
can be run alone as `make BENCH` (drive, modes, model, reset, idle, hiz,
startup, refloop, midloop, midpump, clockdrv, hvcore). The whole-macro benches take
several CPU minutes each (section 5). `make logic-bench`, `make logic-reset`
and `make logic-flow` run the sequencer's Icarus testbench, its reset test and
the stock OpenROAD flow. `make crossings` and `make offsets` run the records
kept outside CI (doc/crossings.rst): the block benches at the specification's
crossings, and the drive and reset benches with their edge stepped over one
clock period. `make model-sweeps` runs the Python model alone over supply,
temperature, load and reservoir size (doc/model.rst).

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
| signoff/pending | every row still missed and every part not built yet |
| crossings/crossings.toml | the crossing corners, run outside CI by `make crossings` |

## 5. State of the design

The circuit is at transistor level and no block is drawn yet, so every analog
figure comes from the schematic with estimated wire loads. Vmid is regulated by
pulse skipping, each high pump's input diode is fed from its own feed line, the
series capacitors' middle nodes are returned to ground at every reset, and the
sequencer's power-down acts without the clock. The sequencer's flip-flops are
simulated with the project's own flip-flop netlists (cells/flip_flop.spice),
because the kit's flip-flop netlists carry no junction areas and changed state
between clock edges in the whole macro. The Python model, fitted to block
runs at each corner, predicts the settled output within 2.6 to 3.6 % of a
whole-macro run at the four corners (doc/model.rst). The drawn core and the
drive bench's crossing runs are still to come, and signoff/pending lists every open item
with its best figure.

The sign-off run of section 2 printed the figures below, which have no rows of
their own. Every drive run, at the four corners and in the 16 samples,
printed no fall of ready with its inputs steady.

| Figure | tt | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|
| drive.vmid_min_v, V | 2.84 | 2.82 | 2.85 | 2.82 |
| drive.vmid_max_v, V | 3.10 | 3.10 | 3.13 | 3.13 |
| drive.vmid_ripple_v, V | 0.13 | 0.05 | 0.05 | 0.18 |
| drive.node_min_v, V | -0.012 | -0.008 | -0.016 | -0.017 |
| drive.cascode_margin_v, V | 1.36 | 1.51 | 1.50 | 1.14 |
| drive.ready_falls | 0 | 0 | 0 | 0 |
| drive CPU time, min | 11.5 | 11.8 | 13.5 | 11.5 |
| modes.held_min_v, V | 6.00 | 6.00 | 6.00 | 6.00 |
| modes.vmid_restart_max_v, V | 3.09 | 3.07 | 3.11 | 3.13 |
| modes.cascode_margin_v, V | 1.48 | 1.53 | 1.50 | 1.25 |
| modes CPU time, min | 14.2 | 13.8 | 16.9 | 13.5 |
| idle.stopped_na, idle.clock_low_na, nA | | | | 23.3, 27.5 |

In that run modes.ready_falls read 2 at every corner. Both falls lie in the
supply ramp, where ready is compared with half of a supply still near 0 V, and
the bench has since left the ramp out of the count (a later modes run at tt,
signoff sim on commit b4db703, read 0 with the same stress figures). The drive bench takes 11.5
to 13.5 CPU minutes a run on the loaded 8-core machine of that run, against the
plan's 6, and the whole run took 337 CPU minutes of ngspice and 47 minutes.

doc/failures/ keeps a short note on each design failure met so far, with its
cause and fix, and doc/design_review.rst keeps the review of the plan and of
the first circuit.

## 6. Tools

ngspice, Yosys (with the sky130_fd_sc_hd Liberty of the PDK), Icarus Verilog,
OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with NumPy and pytest, and the
SKY130 PDK under $PDK_ROOT. The EDA tools come with the machine image; .ci/run
installs the Python packages it needs. scripts/plot_run.py (matplotlib, not
needed by CI) plots the sequencer's outputs, Vmid, the plates and the outputs
of a whole-macro run from its raw file.
