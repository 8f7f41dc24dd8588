PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := rx_cell tx_cell lshift bankrail rxdrv detector strongarm
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/rtl/zaptrel_cal_cosim.vvp
LAYOUTS := build/layout/rx_cell.gds build/layout/tx_cell.gds
MERGED := build/layout/rx_cell_merged.spice build/layout/tx_cell_merged.spice

VENV := build/venv
PYTHON_EXE ?= python3

.PHONY: all setup netlists rtl layouts pictures test logic-test main detcmp signoff cal-tone cal-mismatch cal-tx-fall crossings clean

all: netlists rtl layouts

netlists: $(NETLISTS)

# xschem wants a settings folder under HOME; a private one keeps runs
# independent of the caller's HOME.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no subcircuit $*"; rm -f $@; exit 1; }

rtl: $(COSIM)

layouts: $(LAYOUTS) $(MERGED)

# The script prints the cell's area and its wiring resistances.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1
	@grep -E '^(wire_r_|$* area)' build/layout/$*.log
	@test -s $@

# Extracted netlist with the fingers of each RF device merged
build/layout/%_merged.spice: build/layout/%.gds build/xschem/%.spice layout/merge_fingers.tcl
	signoff extract signoff/$*.toml $* --to build/layout/extracted > build/layout/$*_extract.log 2>&1
	tclsh layout/merge_fingers.tcl build/xschem/$*.spice build/layout/extracted/$*.spice $@

# The layout pictures in doc/ are committed; this remakes them.
pictures: doc/rx_cell_layout.png doc/tx_cell_layout.png

doc/%_layout.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

$(COSIM): rtl/zaptrel_cal.sv rtl/zaptrel_clock_gate.sv rtl/zaptrel_clock_nor.sv bench/cosim/zaptrel_cal_cosim.v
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

# Records outside CI: calibrate with the tone 3 dB below and above nominal at
# tt, and under mismatch at the slow hot and fast cold corners
cal-tone: all
	signoff sim signoff/zaptrel.toml calibrate --corner tt --samples 0 --at tone=-13,-7 --out build/signoff/cal-tone

cal-mismatch: all
	signoff sim signoff/zaptrel.toml calibrate --corner ss_hot,ff_cold --samples 4 --out build/signoff/cal-mismatch

# A calibration that reset asks for while tx_en is high, which begins its
# search once tx_en has fallen at 120 ns
cal-tx-fall: all
	signoff sim signoff/zaptrel.toml calibrate --corner tt --samples 0 --at txfall=120 --out build/signoff/cal-tx-fall

# The switch's shortest benches at the crossings of crossing/crossing.toml
crossings: all
	signoff sim crossing/crossing.toml settle p1db --corner ss_cold_fast_passives,ff_hot_low_supply,ss_cold_split_supply --out build/signoff/crossings
	signoff sim crossing/crossing.toml rail_missing --corner tt_vdd_missing,tt_vddh_missing --out build/signoff/crossings-rails

clean:
	rm -rf build
