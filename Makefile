# ============================================================================
# Makefile  -  build, benches and tests of gaylift_pump
# ============================================================================
PYTHON   ?= python3
CONFIG   := signoff/gaylift_pump.toml
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE:= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ      := build/sequencer
BENCHES  := drive modes model supply_loss reset idle hiz startup refloop midloop midpump clockdrv

.PHONY: all sequencer layout layout-image unit test signoff crossings offsets levels supply-loss-corners model-sweeps $(BENCHES) hvcore logic-bench logic-reset clean

all: sequencer layout

# ----------------------------------------------------------------------------
# Sequencer netlist
# ----------------------------------------------------------------------------
sequencer: $(SEQ)/sequencer.spice

$(SEQ)/cells.lib: $(KIT_LIB)
	mkdir -p $(SEQ)
	cp $< $@

$(SEQ)/sequencer.v: rtl/sequencer.sv scripts/synth_sequencer.ys $(SEQ)/cells.lib
	TMPDIR=/tmp yosys -q -s scripts/synth_sequencer.ys -l $(SEQ)/synth.log

# The kit's flip-flops, extracted from their layouts by Magic
FLOPS    := build/extracted/sky130_fd_sc_hd__dfrtp_1.spice build/extracted/sky130_fd_sc_hd__dfstp_1.spice

$(FLOPS) &:
	signoff extract $(CONFIG) sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dfstp_1

# The whole-macro benches simulate the sequencer with the own flip-flops,
# because the kit's extracted ones need a step control that CI cannot afford
# (doc/failures/latch_flips_step_control.rst). SEQUENCER_FLOPS=kit builds the
# netlist from the kit's extracted flip-flops.
SEQUENCER_FLOPS ?= own
ifeq ($(SEQUENCER_FLOPS),kit)
$(SEQ)/sequencer.spice: $(SEQ)/sequencer.v scripts/netlist_to_spice.py $(FLOPS)
	$(PYTHON) scripts/netlist_to_spice.py $< --kit-spice $(KIT_SPICE) $(addprefix --extracted ,$(FLOPS)) --output $@
else
$(SEQ)/sequencer.spice: $(SEQ)/sequencer.v scripts/netlist_to_spice.py cells/flip_flop.spice
	$(PYTHON) scripts/netlist_to_spice.py $< --kit-spice $(KIT_SPICE) --flip-flops ../../cells/flip_flop.spice --output $@
endif

# ----------------------------------------------------------------------------
# hv_core layout in Magic
# ----------------------------------------------------------------------------
LAYOUT   := build/hv_core
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT)/hv_core_sim.spice

# Magic carries on after a Tcl error in batch mode, so its log is searched.
$(LAYOUT)/hv_core.gds: layout/hv_core.tcl
	rm -rf $(LAYOUT)
	mkdir -p $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/hv_core.tcl < /dev/null > $(LAYOUT)/magic.log 2>&1
	@if grep -q "^Error" $(LAYOUT)/magic.log || [ ! -s $@ ]; then grep -A3 "^Error" $(LAYOUT)/magic.log; rm -f $@; exit 1; fi

# The benches simulate a copy of the extraction. Its pw2nd_11v0 junctions
# have perim and rs_int at 0, because either stalls ngspice. Magic's overlap
# term across each MIM's plates is removed, and each deep n-well carries the
# kit's capacitance to ground. The extraction itself runs with the
# configuration's own netlist switched off.
$(LAYOUT)/hv_core_sim.spice: $(LAYOUT)/hv_core.gds cells/hv_core.spice scripts/junction_netlist.py
	rm -f build/extracted/hv_core.spice
	signoff extract signoff/hv_core.toml hv_core -D simulated=
	$(PYTHON) scripts/junction_netlist.py build/extracted/hv_core.spice $@

layout-image: $(LAYOUT)/hv_core.gds scripts/plot_layout.py
	$(or $(PYTHON_EXE),python3) scripts/plot_layout.py $< doc/hv_core_layout.png

# ----------------------------------------------------------------------------
# Sequencer testbench and reset test in Icarus
# ----------------------------------------------------------------------------
# Each signoff run builds in its own folder, so runs side by side share no file.
LOGIC    ?= $(or $(SIGNOFF_DIR),build/logic)
CELL_V   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
ICARUS   := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -I benches/logic

# The gate netlist is renamed so that one simulation holds it beside the RTL.
$(LOGIC)/sequencer_gates.v: $(SEQ)/sequencer.v
	mkdir -p $(LOGIC)
	sed 's/^module sequencer(/module sequencer_gates(/' $< > $@

$(LOGIC)/%.vvp: benches/logic/%.sv benches/logic/sequencer_model.sv rtl/sequencer.sv $(LOGIC)/sequencer_gates.v benches/logic/designs.svh
	$(ICARUS) -s $* -o $@ $(filter-out %.svh,$^) $(CELL_V)/primitives.v $(CELL_V)/sky130_fd_sc_hd.v

logic-bench: $(LOGIC)/logic_bench.vvp
	vvp -n $<

logic-reset: $(LOGIC)/logic_reset.vvp
	vvp -n $<

# ----------------------------------------------------------------------------
# Sequencer layout in the OpenROAD flow
# ----------------------------------------------------------------------------
.PHONY: logic-flow
logic-flow:
	flow/run.sh $(or $(SIGNOFF_DIR),build/flow)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/hv_core.toml || status=1; \
	exit $$status

test: all unit signoff

# One bench at the typical corner, nominal sample only, e.g. make drive
$(BENCHES): all
	@echo "signoff sim: bench $@ at tt, nominal sample only; drive and modes take about 8 CPU minutes alone, idle about 6, model and supply_loss about 3, the others 2 or less"
	signoff sim $(CONFIG) $@ --corner tt --samples 0

# hv_core alone, in its own configuration
hvcore: all
	@echo "signoff sim: bench hvcore at tt on the extracted hv_core, about 2 CPU minutes"
	signoff sim signoff/hv_core.toml hvcore --corner tt --samples 0

# ----------------------------------------------------------------------------
# Runs outside CI, recorded in doc/crossings.rst
# ----------------------------------------------------------------------------
CROSSINGS := ff_hot_low_supply,ss_hot,ss_passives_low,ff_passives_high
OFFSETS   := 0,62.5n,125n,187.5n,250n,312.5n,375n,437.5n

crossings: all
	signoff sim crossings/crossings.toml reset startup refloop midloop midpump clockdrv hvcore sequencer_idle --corner $(CROSSINGS) --samples 0

offsets: all
	signoff sim $(CONFIG) drive --corner ss_cold,ff_hot --samples 0 --at drive_delay=$(OFFSETS) --out build/offsets/drive
	signoff sim $(CONFIG) reset --corner ss_cold,ff_hot --samples 0 --at reset_delay=$(OFFSETS) --out build/offsets/reset

# Whole macro at every level and corner, recorded in doc/levels.rst, about 5
# CPU hours (16 drive runs of 15 to 31 CPU minutes each, six side by side). A
# failed run or row still leaves its record, and make then ends with an error.
# LEVEL_CORNERS and LEVEL_CODES (0 to 3) narrow the sweep.
LEVEL_CORNERS ?= tt,ss_cold,ff_cold,ff_hot
LEVEL_CODES   ?= 0,1,2,3
# runs side by side, one core each
LEVEL_JOBS    ?= 2

levels: all
	status=0; \
	signoff sim $(CONFIG) model trips --corner $(LEVEL_CORNERS) --samples 0 -j $(LEVEL_JOBS) --out build/levels/blocks || status=1; \
	signoff sim $(CONFIG) drive --corner $(LEVEL_CORNERS) --samples 0 -j $(LEVEL_JOBS) --at level=$(LEVEL_CODES) --out build/levels/drive || status=1; \
	$(PYTHON) scripts/levels_doc.py --drive build/levels/drive/spec/drive --blocks build/levels/blocks/spec \
	    --limits signoff/gaylift_pump.limits.toml --output doc/levels.rst || status=1; \
	exit $$status

# Supply-loss bench at the corners that CI leaves out
supply-loss-corners: all
	signoff sim $(CONFIG) supply_loss --corner ss_cold,ff_cold --samples 0

# Model alone over supply, temperature, load and reservoir, recorded in doc/model.rst
model-sweeps:
	mkdir -p build/model
	$(PYTHON) model/sweeps.py | tee build/model/sweeps.rst

clean:
	rm -rf build
