# Redvane build, benches and tests
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
CONFIG := signoff/redvane.toml
CORNER ?= typical
BENCH ?= excite

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/rv_*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

VENV := build/venv/bin/python
VENV_STAMP := build/venv/.installed

.PHONY: all netlist rtl bench test sweep plots clean

all: $(VENV_STAMP) netlist rtl layout

# drawn cells: build/layout/*.gds from the Magic scripts in layout/
include layout/layout.mk layout/preamp.mk

# Python for the benches, the trim and the model
$(VENV_STAMP): requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --no-cache-dir -q -r requirements.txt
	@touch $@

# leaf netlists
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { cat build/xschem/$*.log; echo "xschem wrote no subcircuit $*"; exit 1; }

# logic synthesis to kit cells
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

rtl: build/rtl/rv_ctrl.spice build/rtl/rv_ctrl.vvp

# the RTL as ngspice's d_cosim runs it
build/rtl/rv_ctrl.vvp: rtl/rv_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s rv_ctrl -o $@ $< $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v

build/rtl/rv_ctrl.spice: rtl/rv_ctrl.sv flow/synth.tcl flow/verilog_to_spice.py
	@mkdir -p build/rtl
	cd build/rtl && TMPDIR=/tmp yosys -q -l synth.log -c ../../flow/synth.tcl
	$(PYTHON) flow/verilog_to_spice.py build/rtl/rv_ctrl_synth.v $@

# one bench at one corner
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# the main job: conversions across the field range, whole circuit at the typical corner
SWEEP_FIELDS ?= -100 -50 0 50 100
sweep: all
	REDVANE_FIELDS="$(SWEEP_FIELDS)" signoff sim $(CONFIG) convert --corner typical

# the datasheet's curves, from the sweep's run folder
plots:
	$(VENV) -m redvane.plots

# the tests and the whole sign-off
test: all
	$(VENV) -m pytest -q tests
	@echo "open items (signoff/pending):"; cat signoff/pending
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; signoff run $$config || exit 1; done

clean:
	rm -rf build
