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

all: netlists rtl layouts model flow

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

# Datasheet plots in doc/plots/ from a whole run's folders. PLOT_SPEC points
# at another run, and PLOT_ARGS passes doc/plots.py's own options.
PLOT_SPEC ?= build/signoff/zaptrel/spec
PLOT_ARGS ?=

.PHONY: plots touchstone
plots: $(VENV)/bin/python
	$(VENV)/bin/python doc/plots.py --spec $(PLOT_SPEC) $(PLOT_ARGS)

# One Touchstone file per corner, state and path, at the calibrated code, read
# back by meas/s2p_figures.tcl and by scikit-rf
TOUCHSTONE_RUNS ?= $(wildcard build/signoff/zaptrel/spec/calibrate/*)

touchstone: $(VENV)/bin/python
	@test -n "$(TOUCHSTONE_RUNS)" || { echo "touchstone: no calibrate run folders (TOUCHSTONE_RUNS)"; exit 1; }
	@rm -rf build/touchstone && mkdir -p build/touchstone
	@set -e; for run in $(TOUCHSTONE_RUNS); do \
	    corner=$$(basename $$run); \
	    code=$$(sed -n 's/^code_cal = \([0-7]\)$$/\1/p' $$run/command.log); \
	    test -n "$$code" || { echo "touchstone: $$run/command.log has no code_cal"; exit 1; }; \
	    core=schematic; grep -q '^\* rx_cell, extracted' $$run/cells.spice && core="extracted core"; \
	    for part in "rx receive 0 rx" "iso isolation 1 rx" "tx transmit 1 tx"; do \
	        set -- $$part; \
	        grid=$$(sed -n 's/^sp lin \([0-9]*\) \([^ ]*\) \([^ ]*\) .*/\2 \3 \1/p' $$run/final_$$1.sp); \
	        test -n "$$grid" || { echo "touchstone: $$run/final_$$1.sp has no sp sweep"; exit 1; }; \
	        out=build/touchstone/zaptrel_$${corner}_$$2.s2p; \
	        { echo "! zaptrel $$2 path, tx_en $$3, port 1 ant, port 2 $$4, code $$code, $$corner, $$core"; \
	          echo "! from $$run/final_$$1.s2p"; cat $$run/final_$$1.s2p; } > $$out; \
	        tclsh meas/s2p_figures.tcl $$out -grid "$$grid" > $${out%.s2p}.figures; \
	    done; \
	done
	$(VENV)/bin/python tests/peer/touchstone_read.py build/touchstone

$(COSIM): rtl/zaptrel_cal.sv rtl/zaptrel_clock_gate.sv rtl/zaptrel_clock_nor.sv bench/cosim/zaptrel_cal_cosim.v
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s zaptrel_cal_cosim -o $@ $^

# The kit's OpenROAD flow on zaptrel_cal, 6 to 7 minutes on one core, under
# build/flow; bench/flow.tcl and meas/logic_current.tcl -routed read it
FLOW_RESULT := build/flow/results/ihp-sg13g2/zaptrel_cal/base/6_final.odb

.PHONY: flow
flow: $(FLOW_RESULT)

$(FLOW_RESULT): rtl/zaptrel_cal.sv rtl/zaptrel_cells.v $(wildcard flow/*.mk flow/*.sdc flow/*.tcl)
	tclsh flow/run.tcl

# Python only serves the scikit-rf peer check.
setup: all $(VENV)/bin/python

$(VENV)/bin/python: tests/peer/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r tests/peer/requirements.txt
	touch $@

logic-test:
	tclsh tb/run_logic_test.tcl -build build/tb

# Self-checking bench around the receive loss per code, and the reset test
.PHONY: logic-bench
logic-bench: all
	signoff sim signoff/zaptrel.toml logic --corner tt --out build/signoff/logic-bench

test: setup logic-test
	ZAPTREL_PYTHON=$(CURDIR)/$(VENV)/bin/python TMPDIR=/tmp tclsh tests/all.tcl

# The calibrated switch at the typical corner
main: setup
	signoff sim signoff/zaptrel.toml calibrate --corner tt --samples 0

# Verilog-A model of the shunt and bank elements
.PHONY: model
model: build/model/zaptrel.osdi

build/model/zaptrel.osdi: model/zaptrel.va
	@mkdir -p build/model
	openvaf $< -o $@

# Model records outside CI: Touchstone files of both states at every code and
# corner (build/model/sparams), and the code the search would pick over the
# tone's level and vthr (build/model/cal-sweep)
.PHONY: model-sparams model-cal-sweep
model-sparams: all
	rm -rf build/model/sparams
	ZAPTREL_MODEL_SWEEP=sparams signoff sim signoff/zaptrel.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/signoff/model-sparams

model-cal-sweep: all
	rm -rf build/model/cal-sweep
	ZAPTREL_MODEL_SWEEP=cal signoff sim signoff/zaptrel.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/signoff/model-cal-sweep
	cat build/model/cal-sweep/tt.txt build/model/cal-sweep/ss_hot.txt build/model/cal-sweep/ss_cold.txt build/model/cal-sweep/ff_cold.txt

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
	signoff sim crossing/crossing.toml settle p1db detcmp --corner ss_cold_fast_passives,ff_hot_low_supply,ss_cold_split_supply --out build/signoff/crossings
	signoff sim crossing/crossing.toml rail_missing --corner tt_vdd_missing,tt_vddh_missing --out build/signoff/crossings-rails

clean:
	rm -rf build
