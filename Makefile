# adc8 build: leaf netlists, sequencer for d_cosim, tests and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python3

LEAVES := ota_fc vi_in_mirror ref_array res_pair si_cell park comp bias
SIM_NETLISTS := $(LEAVES:%=build/sim/%.spice)
LVS_NETLISTS := $(LEAVES:%=build/lvs/%.spice)
DRAWN := si_cell ref_array

.PHONY: all setup netlist rtl layout test signoff check convert crossings seq flow clean

all: netlist rtl layout

netlist: $(SIM_NETLISTS) $(LVS_NETLISTS) build/sim/bias_open.spice build/sim/comp_open.spice

# xschem leaves the top subcircuit commented in a simulation netlist, so the
# wrapper lines are restored after netlisting.
build/sim/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/sim/$* $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_subckt 1' \
	  -o $(CURDIR)/build/sim/$* $(CURDIR)/$< >/dev/null
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' build/sim/$*/$*.spice > $@
	grep -q '^\.subckt $* ' $@

# bias with its four shunt drains on a port of their own, SINK, for the driver's loop-gain bench
build/sim/bias_open.spice: build/sim/bias.spice
	sed -e 's/^\.subckt bias VDD VSS VBP VBPC VBN VBNC$$/.subckt bias_open VDD VSS VBP VBPC VBN VBNC SINK/' \
	  -e 's/^\(XMN10[A-D]\) VBPC /\1 SINK /' -e 's/^\.ends$$/.ends bias_open/' $< > $@
	test $$(grep -c '^XMN10[A-D] SINK ' $@) -eq 4
	grep -q '^\.subckt bias_open ' $@

# comp with its input stage's trip node split for cmp_pm's loop-gain bench: YD is MA's drain
# with the four load devices and CY, and Y keeps all that it drives (RF, CF, the followers'
# and the preamplifier's gates, the reset switches).
build/sim/comp_open.spice: build/sim/comp.spice
	sed -e 's/^\.subckt comp VDD VSS IN ON RST STROBE OUT VBN$$/.subckt comp_open VDD VSS IN ON RST STROBE OUT VBN YD Y/' \
	  -e 's/^\(XMS[1-4]\|XMA\|CY\) Y /\1 YD /' -e 's/^\.ends$$/.ends comp_open/' $< > $@
	test $$(grep -c '^\(XMS[1-4]\|XMA\|CY\) YD ' $@) -eq 6
	test $$(grep -c 'YD' $@) -eq 7
	grep -q '^\.subckt comp_open ' $@

build/lvs/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/lvs/$* $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_subckt 1; set lvs_netlist 1; set lvs_ignore 1' \
	  -o $(CURDIR)/build/lvs/$* $(CURDIR)/$< >/dev/null
	cp build/lvs/$*/$*.spice $@
	grep -q '^\.subckt $* ' $@

# SEQUENCER
# Compiled for ngspice's d_cosim, which loads it through Icarus's libvvp.
rtl: build/rtl/adc8_seq.vvp

# Any warning of either tool fails the build.
build/rtl/adc8_seq.vvp: rtl/adc8_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $< 2>build/rtl/iverilog.log; status=$$?; cat build/rtl/iverilog.log; \
	  test $$status -eq 0 && test ! -s build/rtl/iverilog.log
	verilator --lint-only -Wall $<

# LAYOUT
# Each drawn block is one Magic script run in batch mode; the GDS stays under build/.
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	test -s $@

# TESTS AND SIGN-OFF
# Python requirements go into a virtual environment under build/, never into the system's.
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(VENV_PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# one simulation a core
CORES ?= $(shell nproc)

signoff: all
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run -j $(CORES) $$config || status=1; done; exit $$status

# Everything from source: netlists, sequencer, measurement tests, sign-off.
check: all test signoff

# MAIN JOB
# The whole converter on the default staircase at tt, each step's input, code and the model's
# code printed. signoff sim also judges the rows, and exits non-zero while one it cannot fill is
# open, so its status is not this job's: the job fails only when no conversion came out.
CONVERT_LOG := build/signoff/adc8.sim.conv/spec/conv/tt/command.log

convert: all setup
	@echo "convert: eight conversions at tt on one ngspice thread, the model's block decks on another; about 10 minutes, silent until the codes"
	@rm -f $(CONVERT_LOG)
	@signoff sim signoff/adc8.toml conv --corner tt --samples 0 >build/convert.log 2>&1 \
	  || echo "convert: signoff sim reports open rows, see build/convert.log"
	@grep '^step' $(CONVERT_LOG) || { echo "convert: no conversion came out, see build/convert.log"; exit 1; }
	@grep -E '^(model |fit_|max_err|bad_codes|model_diff)' $(CONVERT_LOG)

# CROSSINGS
# Each block's shortest bench at the two crossing corners, four runs at a time. Kept out of
# check, because CI runs only the configurations in signoff/.
crossings: netlist layout
	JOBS=4 crossings/run.sh

# SEQUENCER BENCH
# cocotb bench and reset test in Icarus, about 15 s; signoff runs it as the bench seq_tb.
seq: setup
	$(VENV_PYTHON) tests/seq/run.py

# SEQUENCER FLOW
# The stock OpenROAD flow on sky130hd from an empty build/flow, about 2 minutes on 2 cores.
# signoff runs it as the bench seq_flow; this target is for working on it alone.
flow:
	$(PYTHON) flow/seq_flow.py

clean:
	rm -rf build
