PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
BUILD := build
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))
RTL := rtl/ocalock_ctrl.sv

.PHONY: all netlists logic wake plots test test-scripts signoff clean

all: netlists logic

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

# MAIN JOB
wake: all
	signoff sim signoff/ocalock.toml wake --corner tt --at band=8

# The wake plot is drawn from the record that make wake leaves behind.
WAKE_RECORD := $(BUILD)/signoff/ocalock.sim.wake/spec/wake/tt_band_8.0/wake.txt

plots: doc/wake_tt_band8.png

doc/wake_tt_band8.png: scripts/plot_wake.py scripts/lockmeas.py
	test -f $(WAKE_RECORD) || $(MAKE) wake
	$(PYTHON) scripts/plot_wake.py $(WAKE_RECORD) $@ --title "wake, tt, band 8:"

# CHECKS
test-scripts:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/ocalock.toml

test: all
	@status=0; \
	signoff run signoff/ocalock.toml || status=$$?; \
	$(PYTHON) -m pytest -q tests || status=$$?; \
	echo; echo "Open items (signoff/pending):"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'; \
	exit $$status

clean:
	rm -rf $(BUILD)
