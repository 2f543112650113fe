# vibmatrixclock build

PYTHON ?= .venv/bin/python
export PATH := $(CURDIR)/.venv/bin:$(PATH)

GENERATED = spice/vmc_dco.spice spice/vmc_pll.spice benches/osc.sp rtl/vmc_lock_limits.sv

.PHONY: all venv netlists decks rtl gds layout-plot tables test loop flow signoff clean

all: netlists decks rtl gds

venv: .venv/bin/python

.venv/bin/python: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

# Write the generated netlists and decks
netlists: venv
	$(PYTHON) scripts/make_netlists.py spice

decks: venv netlists
	$(PYTHON) scripts/make_osc_deck.py > benches/osc.sp

# Check that the logic compiles and synthesises
rtl: venv
	$(PYTHON) rtl/lock_thresholds.py --check rtl/vmc_lock_limits.sv
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/vmc_cosim.vvp -s vmc_cosim rtl/vmc_lock_limits.sv rtl/vmc_band_table.sv \
		rtl/vmc_sync2.sv rtl/vmc_freq_counter.sv rtl/vmc_sequencer.sv rtl/vmc_lock_detect.sv rtl/vmc_loop_filter.sv \
		rtl/vmc_search.sv rtl/vmc_regs.sv rtl/vmc_ctrl.sv benches/vmc_cosim.sv
	yosys -q -p "read_slang rtl/*.sv; synth -top vmc_ctrl; check -assert" -l build/rtl/synth.log

# Draw the ring stage; the GDS is built here and never committed
gds: build/gds/vmc_stage.gds

build/gds/vmc_stage.gds: scripts/draw_stage.py | venv
	mkdir -p build/gds
	$(PYTHON) scripts/draw_stage.py $@

# Redraw the layout picture in doc/ with KLayout's Python module
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
layout-plot: gds
	$(PYTHON_KLAYOUT) scripts/plot_layout.py build/gds/vmc_stage.gds doc/stage_layout.png --width 760 --height 860

# Regenerate the sizing tables from the kit's models
tables: venv
	$(PYTHON) scripts/make_tables.py

# Run the tests
test: all
	$(PYTHON) -m pytest -q tests

# Run the typical-corner loop
loop: all
	signoff sim signoff/pll.toml loop --corner tt

# Take the logic through the stock flow to a routed layout
flow: venv
	$(PYTHON) flow/run_flow.py

# Run every check of the sign-off
signoff: all
	signoff run signoff/pll.toml
	signoff run signoff/stage.toml

clean:
	rm -rf build
