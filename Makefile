PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := rx_cell tx_cell lshift rxdrv detector strongarm
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/rtl/zaptrel_cal_cosim.vvp

VENV := build/venv

.PHONY: all setup netlists rtl test logic-test main detcmp signoff clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem wants a settings folder under HOME; a private one keeps runs
# independent of the caller's HOME.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no subcircuit $*"; rm -f $@; exit 1; }

rtl: $(COSIM)

$(COSIM): rtl/zaptrel_cal.sv bench/cosim/zaptrel_cal_cosim.v
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s zaptrel_cal_cosim -o $@ $^

# Python only serves the scikit-rf peer check.
setup: all $(VENV)/bin/python

$(VENV)/bin/python: tests/peer/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r tests/peer/requirements.txt

logic-test:
	tclsh tb/run_logic_test.tcl -build build/tb

test: setup logic-test
	ZAPTREL_PYTHON=$(CURDIR)/$(VENV)/bin/python TMPDIR=/tmp tclsh tests/all.tcl

# The calibrated switch at the typical corner
main: setup
	signoff sim signoff/zaptrel.toml calibrate --corner tt --samples 0

# Detector and comparator repeatability, outside the whole run for its length
detcmp: all
	signoff sim signoff/zaptrel.toml detcmp --corner tt

signoff: all
	signoff run signoff/zaptrel.toml

clean:
	rm -rf build
