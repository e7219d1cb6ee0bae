# gaylift_pump

gaylift_pump is a hard macro for a SKY130 microcontroller that drives a
differential high-voltage square wave onto the two electrodes of an
electrostatic MEMS resonator. A first Dickson pump lifts the 1.62 to 1.98 V
supply to a regulated mid voltage Vmid of 3.3 V. Level shifters powered from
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
 clk --------------------> clock_driver --phi1/phi2 on vdrive--> mid_pump --vmid--> hv_core
                                |  '- phase lines p/n (1.8 V) ----------------------> hv_core
 reference --vref--> mid_regulator --vdrive, vmid_high--> clock_driver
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
| hiz | input | high releases both outputs |
| drive | input | 10 kHz, high pumps outp and resets outn, low the reverse |
| outp, outn | output | 0 V or the high level, 10 pF each |
| ready | output | high once the wake-up sequence has finished |

## 2. Results

<!-- results: written by scripts/results_table.py -->
<!-- end of results -->

## 3. Use

The two commands are these:

    make drive     # the drive bench at the typical corner, through signoff sim
    make test      # build from source, unit tests, and signoff run, whole

`make` synthesises the sequencer with Yosys to sky130_fd_sc_hd cells and writes
its SPICE netlist to build/sequencer/ (generated, never committed). Every bench
can be run alone as `make BENCH` (drive, modes, reset, idle, hiz, startup,
refloop, midloop, midpump, clockdrv, hvcore).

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
every open item with its best figure. The main ones are the Vmid loop at the
slow and fast corners, the power-down current at ff_hot, and high-pump node 1,
which falls below the plan's -0.3 V floor on the first cycles after a restart.
doc/failures/ keeps a short note on each design failure met so far, with its
cause and fix, and doc/design_review.rst keeps the review of the plan.

## 6. Tools

ngspice, Yosys (with the sky130_fd_sc_hd Liberty of the PDK), Python 3 with
NumPy and pytest, and the SKY130 PDK under $PDK_ROOT. The EDA tools come with the
machine image; .ci/run installs the Python packages it needs.
