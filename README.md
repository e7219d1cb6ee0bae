# gaylift_pump

gaylift_pump is a hard macro for a SKY130 microcontroller that drives a
differential high-voltage square wave onto the two electrodes of an
electrostatic MEMS resonator. A first Dickson pump lifts the 1.62 to 1.98 V
supply to a mid voltage Vmid of 3.0 V, regulated by skipping whole mid-pump
cycles while a clocked comparator finds Vmid above its set point. Level shifters powered from
Vmid swing the plates of a second Dickson pump for each side, so each output
settles near Vmid (1 + 2 alpha) - 3 Vd, 7 to 8 V, into 10 pF at a 10 kHz drive.
Each output is pulled to ground by a stacked, non-floating NMOS switch while
the other side pumps, and either can be released to high impedance. A
SystemVerilog sequencer orders reset release, pump enable and the
high-impedance mode.

## 1. Block diagram

The signal flow is shown below.

```
 power_down, hiz, drive --> sequencer --> enables, run_p/n, reset_p/n, precharge, ready
 clk --------------------> clock_driver --phi1/phi2 on gated VDD, skipped--> mid_pump --vmid--> hv_core
                                |  '- phase and feed lines p/n (1.8 V) -------------------> hv_core
 reference --vref--> mid_regulator (divider, comparator, latch) --skip--> clock_driver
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

The table below is signoff's spec/table.md of the CI run of 2026-12-23 (signoff run signoff/gaylift_pump.toml in a clean clone, 3980 s). Every figure comes from the
schematic (transistor netlists with estimated wire loads); no block is drawn yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settled output high level, lower side | at least 6 |  | V |  |  |  | not measured |
| Difference of the two sides' settled high levels under mismatch | at most 2 | 195.04 | % | tt sample 8 | 2.0345 | 195.04 | missed on the schematic |
| Highest output level in the measured period, either side | at most 9.5 |  | V |  |  |  | not measured |
| Largest gate-source or gate-drain voltage of any 5 V MOS device | at most 5.5 |  | V |  |  |  | not measured |
| Largest drain-source, drain-body or source-body voltage of any 5 V MOS device | at most 10.5 |  | V |  |  |  | not measured |
| Largest voltage across any capacitor of the kit | at most 5 |  | V |  |  |  | not measured |
| Drive period over the rising edge's time constant, worse side | at least 14 |  |  |  |  |  | not measured |
| Output fall time from 90 % to 10 % at reset | at most 1 | 0.26951 | us | ss_cold | 0.12624 | 0.26951 | met on the schematic |
| Power-down release to 90 % of the settled output | at most 50 |  | us |  |  |  | not measured |
| Average supply current over the measured drive period | at most 60 | 99.53 | uA | tt | 99.53 | 99.53 | missed on the schematic |
| Supply current in power-down, sequencer included | at most 200 | 638.53 | nA | ff_hot | 638.53 | 638.53 | missed on the schematic |
| Output leakage in high-impedance mode with 6 V held on the electrode | at most 1 | 0.11079 | nA | tt temp=85 | 0.036728 | 0.11079 | met on the schematic (stretch) |
| Amplitude of the 10 kHz fundamental of outp minus outn | at least 8 | 7.7255 | V | tt | 7.7255 | 7.7255 | missed on the schematic |
| Amplitude of the 10 kHz fundamental of outp minus outn, every corner | at least 6.97 |  | V |  |  |  | not measured |
| Power-down release to the reference within 1 % of its final value | at most 10 | 2.0356 | us | ss_cold | 1.4007 | 2.0356 | met on the schematic |
| Phase margin of the reference amplifier's loop | at least 45 | 85.032 | deg | ff_hot | 85.032 | 87.224 | met |
| Vmid overshoot after a 30 uA load step | at most 25 | 63.947 | % | ff_hot | 1.3252 | 63.947 | missed on the schematic |
| Model's settled output against the transistors' | at most 10 |  | % |  |  |  | not measured |
| Mismatches between the sequencer and its reference model | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing, DRC and antenna violations of the routed sequencer | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |

<!-- end of results -->

## 3. Use

The two commands are these:

    make drive     # the drive bench at tt, nominal sample only, through signoff sim
    make test      # build from source, unit tests, and signoff run, whole

`make` synthesises the sequencer with Yosys to sky130_fd_sc_hd cells and writes
its SPICE netlist to build/sequencer/ (generated, never committed). Every bench
can be run alone as `make BENCH` (drive, modes, reset, idle, hiz, startup,
refloop, midloop, midpump, clockdrv, hvcore). The whole-macro benches take
several CPU minutes each (section 5). `make logic-bench`, `make logic-reset`
and `make logic-flow` run the sequencer's Icarus testbench, its reset test and
the stock OpenROAD flow.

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

## 5. State of the design

The circuit is a first cut at transistor level: no block is drawn yet, every
figure comes from the schematic with estimated wire loads, and the Python
model and the sequencer's own tests are still to come. signoff/pending lists
every open item with its best figure. In the run of section 2 the reset fall, the
reference start-up and the reference loop meet their rows at every corner. The
Vmid loop is marginal in the whole macro, which leaves the supply current and
the fundamental short at tt, the side match short under mismatch, one side idle
at ss_cold and the output over 9.5 V at ff_hot. The ff_cold drive and modes runs
passed their time limits. The power-down current is 639 nA at ff_hot, and
high-pump node 1 falls below the plan's -0.3 V floor on the first cycles after a
restart.
doc/failures/ keeps a short note on each design failure met so far, with its
cause and fix, and doc/design_review.rst keeps the review of the plan.

## 6. Tools

ngspice, Yosys (with the sky130_fd_sc_hd Liberty of the PDK), Icarus Verilog,
OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with NumPy and pytest, and the
SKY130 PDK under $PDK_ROOT. The EDA tools come with the machine image; .ci/run
installs the Python packages it needs. scripts/plot_run.py (matplotlib, not
needed by CI) plots the sequencer's outputs, Vmid, the plates and the outputs
of a whole-macro run from its raw file.
