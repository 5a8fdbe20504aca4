PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
BUILD := build
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))
RTL := rtl/ocalock_ctrl.sv

.PHONY: all netlists logic model model-params flow layout layout-plot wake plots crossings lockedges calibrate calibrate-chain calibrate-step pushing test test-scripts signoff clean

all: netlists logic layout

# LEAF CELL NETLISTS
netlists: $(NETLISTS)

# CI runs with an empty HOME, and xschem needs its user folder there.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(dir $@)) $< >$@.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# LOGIC
logic: $(BUILD)/logic/ocalock_ctrl.vvp $(BUILD)/logic/ocalock_ctrl.spice

$(BUILD)/logic/ocalock_ctrl.vvp: rtl/ocalock_ctrl_cosim.sv $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

$(BUILD)/logic/tt.lib:
	@mkdir -p $(dir $@)
	cp $(CELL_LIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $@

# Yosys's abc hangs with a long TMPDIR, so it gets /tmp.
$(BUILD)/logic/ocalock_ctrl.v: scripts/synth.ys $(RTL) $(BUILD)/logic/tt.lib
	TMPDIR=/tmp yosys -q -s scripts/synth.ys -l $(BUILD)/logic/synth.log

$(BUILD)/logic/ocalock_ctrl.cdl: scripts/cdl.tcl $(BUILD)/logic/ocalock_ctrl.v
	openroad -exit -no_init scripts/cdl.tcl >$(BUILD)/logic/cdl.log 2>&1

$(BUILD)/logic/ocalock_ctrl.spice: scripts/cdl2spice.py $(BUILD)/logic/ocalock_ctrl.cdl
	$(PYTHON) scripts/cdl2spice.py $(BUILD)/logic/ocalock_ctrl.cdl $@

# MODEL
MODEL_SOURCES := model/ocalock_model.sv model/ocalock_analog.sv

model: $(BUILD)/model/ocalock_model.vvp

$(BUILD)/model/ocalock_model.vvp: $(MODEL_SOURCES) $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# LOGIC FLOW
# ORFS does not rebuild when its configuration changes, so any change of an
# input starts the flow again from an empty folder.
FLOW_INPUTS := flow/run.sh flow/config.mk flow/constraint.sdc flow/final_exit.tcl $(RTL)
FLOW_RESULTS := $(BUILD)/flow/results/sky130hd/ocalock_ctrl/base

flow: $(BUILD)/flow/done

$(BUILD)/flow/done: $(FLOW_INPUTS)
	rm -rf $(BUILD)/flow
	flow/run.sh
	@test -s $(FLOW_RESULTS)/6_final.odb -a -s $(FLOW_RESULTS)/6_final.spef || { echo "the flow wrote no routed design"; exit 1; }
	touch $@

# LAYOUT
# Magic goes on after a script error, so the rule checks for the GDS it should have written.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

DRAWN := vco_core ilfd

layout: $(patsubst %,$(BUILD)/layout/%.gds,$(DRAWN)) $(patsubst %,$(BUILD)/pex/%.spice,$(DRAWN))

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	LAYOUT_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(BUILD)/layout/$*.log 2>&1
	@test -s $@ || { echo "Magic wrote no $@, see $(BUILD)/layout/$*.log"; exit 1; }

# Magic writes each finger as its own device; merged, a transient runs about twice as fast.
# Each drawn cell is extracted through its own configuration, signoff/CELL.toml.
$(BUILD)/pex/%.spice: $(BUILD)/layout/%.gds $(BUILD)/xschem/%.spice scripts/merge_fingers.py
	@mkdir -p $(dir $@)
	signoff extract signoff/$*.toml $* -D pex= --to $(BUILD)/extracted
	$(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted/$*.spice $@

layout-plot: doc/vco_core_layout.png doc/ilfd_layout.png

doc/vco_core_layout.png: scripts/render_layout.py $(BUILD)/layout/vco_core.gds
	$(PYTHON) scripts/render_layout.py $(BUILD)/layout/vco_core.gds $@

doc/ilfd_layout.png: scripts/render_layout.py $(BUILD)/layout/ilfd.gds
	$(PYTHON) scripts/render_layout.py $(BUILD)/layout/ilfd.gds $@ --width 600 --height 450

# MAIN JOB
wake: all
	signoff sim signoff/ocalock.toml wake --corner tt --at band=8

# The wake plot is drawn from the record that make wake leaves behind.
WAKE_RECORD := $(BUILD)/signoff/ocalock.sim.wake/spec/wake/tt_band_8.0/wake.txt

plots: doc/wake_tt_band8.png doc/lockrange_slow.png doc/lockedges.png doc/tuning_tt.png doc/tuning_slow.png doc/tuning_fast.png

doc/wake_tt_band8.png: scripts/plot_wake.py scripts/lockmeas.py
	test -f $(WAKE_RECORD) || $(MAKE) wake
	$(PYTHON) scripts/plot_wake.py $(WAKE_RECORD) $@ --title "wake, tt, band 8:"

# The slow lockrange plot is drawn from the record of one nominal run at the slow corner.
LOCKRANGE_RECORD := $(BUILD)/signoff/ocalock.sim.lockrange/spec/lockrange/slow/lockrange.txt

doc/lockrange_slow.png: scripts/plot_lockrange.py scripts/lockmeas.py
	test -f $(LOCKRANGE_RECORD) || signoff sim signoff/ocalock.toml lockrange --corner slow --samples 0
	$(PYTHON) scripts/plot_lockrange.py $(LOCKRANGE_RECORD) $@

# The tuning plots are drawn from the curves that the model bench writes at each corner.
TUNING_RECORD = $(BUILD)/signoff/ocalock.sim.model/spec/model/$*/tuning_$*.csv

doc/tuning_%.png: scripts/plot_tuning.py
	test -f $(TUNING_RECORD) || signoff sim signoff/ocalock.toml model --corner $* --samples 0
	$(PYTHON) scripts/plot_tuning.py $(TUNING_RECORD) $@ --title "model tuning curves, $*"

# The lock-edge plot is drawn from the table that make lockedges records in model/.
doc/lockedges.png: scripts/plot_lockedges.py model/lock_edges.md
	$(PYTHON) scripts/plot_lockedges.py model/lock_edges.md $@

# CROSSED CORNERS
# Outside CI: each block's shortest bench once at the crossings of bench/crossings.toml.
crossings: all
	scripts/crossings.sh

# LOCK EDGES
# Outside CI: how far past each fine-tune end the divider still holds, codes 0,
# 8 and 15 at each corner. The table is kept in model/, where the model bench
# fits the divider's injection to it.
lockedges: all
	$(PYTHON) scripts/lockedges.py -j 4 --out $(BUILD)/lockedges
	cp $(BUILD)/lockedges/table.md model/lock_edges.md

# MODEL PARAMETERS
# Outside CI: the model bench at every corner, whose parameter sets are kept in
# model/. Run it on a committed tree, so that each set's header names its commit.
model-params: all
	signoff sim signoff/ocalock.toml model --corner tt,slow,fast --samples 0 -j 3 --out $(BUILD)/model_params
	for corner in tt slow fast; do cp $(BUILD)/model_params/spec/model/$$corner/params_$$corner.txt model/; done

# TRANSISTOR CALIBRATION
# Outside CI: one band search of the whole macro at typical, target 2440 MHz,
# as four count windows run side by side, each from its own wake with the
# search registers preset by the bench's wrapper (bench/calibrate_path.txt).
CHAIN_SOURCES := bench/calibrate_chain_cosim.sv bench/calibrate_chain.sv $(RTL)

$(BUILD)/calibrate/calibrate_chain.vvp: $(CHAIN_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

calibrate: all $(BUILD)/calibrate/calibrate_chain.vvp
	$(PYTHON) scripts/calibrate.py bench/calibrate_path.txt --out $(BUILD)/calibrate

# The chained windows against the continuous search, around the model at every
# corner and target; the script tests run it too.
calibrate-chain:
	$(PYTHON) scripts/calibrate_chain.py --out $(BUILD)/calibrate_chain

# Outside CI: the integration study that sets the calibration's step, a 60 ns
# wake at band 8 against a 1 ps trapezoidal reference.
calibrate-step: all
	signoff sim bench/calibrate.toml calibrate_step --corner tt --samples 0 --at step=1e-12,2e-12,3e-12,4e-12 --at order=0 --out $(BUILD)/calibrate/step_trap -j 4
	signoff sim bench/calibrate.toml calibrate_step --corner tt --samples 0 --at step=3e-12,4e-12 --at order=3 --out $(BUILD)/calibrate/step_gear -j 2

# SUPPLY PUSHING
# Outside CI: the VCO's supply pushing beside its fine-tune gain at band 8, one
# wake with a supply step and a vtune step at each corner.
PUSHING_OUT := $(BUILD)/pushing/make

pushing: all
	signoff sim bench/pushing.toml pushing --corner tt,slow,fast --samples 0 -j 3 --out $(PUSHING_OUT)
	$(PYTHON) scripts/pushing.py --table $(foreach corner,tt slow fast,$(corner)=$(PUSHING_OUT)/spec/pushing/$(corner)/pushing.txt)

# CHECKS
test-scripts:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is signed off whole.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; exit $$status

test: all
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	$(PYTHON) -m pytest -q tests || status=$$?; \
	echo; echo "Open items (signoff/pending):"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || echo "none"; \
	exit $$status

clean:
	rm -rf $(BUILD)
