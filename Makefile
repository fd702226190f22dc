# adc8 build: leaf netlists, sequencer for d_cosim, tests and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := ota_fc vi_in_mirror ref_array res_pair si_cell park comp bias
SIM_NETLISTS := $(LEAVES:%=build/sim/%.spice)
LVS_NETLISTS := $(LEAVES:%=build/lvs/%.spice)

.PHONY: all setup netlist rtl test signoff check convert clean

all: netlist rtl

netlist: $(SIM_NETLISTS) $(LVS_NETLISTS)

# xschem leaves the top subcircuit commented in a simulation netlist, so the
# wrapper lines are restored after netlisting.
build/sim/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/sim/$* $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_subckt 1' \
	  -o $(CURDIR)/build/sim/$* $(CURDIR)/$< >/dev/null
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' build/sim/$*/$*.spice > $@
	grep -q '^\.subckt $* ' $@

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

build/rtl/adc8_seq.vvp: rtl/adc8_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# TESTS AND SIGN-OFF
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Everything from source: netlists, sequencer, measurement tests, sign-off.
check: all test signoff

# MAIN JOB
# The whole converter on the default staircase at tt, codes printed.
convert: all
	signoff sim signoff/adc8.toml conv --corner tt --samples 0
	@grep '^step' build/signoff/adc8.sim.conv/spec/conv/tt/post.log

clean:
	rm -rf build
