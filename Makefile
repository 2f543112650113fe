# vibmatrixclock build

PYTHON ?= .venv/bin/python
export PATH := $(CURDIR)/.venv/bin:$(PATH)

GENERATED = spice/vmc_dco.spice spice/vmc_pll.spice benches/osc.sp rtl/vmc_lock_limits.sv

.PHONY: all venv netlists decks rtl gds layout-plot plots coldstart-trace tables test loop flow crossings signoff clean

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
	$(PYTHON_KLAYOUT) scripts/plot_layout.py build/gds/vmc_stage.gds doc/stage_layout.png --width 600 --height 680

# Redraw the datasheet plots from run folders: copies of build/signoff/pll.sim.osc after `signoff sim
# signoff/pll.toml osc --corner C`, of build/signoff/pll.sim.model after the model bench at tt, and the
# cold start written by `make coldstart-trace`; LOOP_TT, a copy of build/signoff/pll.sim.loop at tt, also redraws
# the settling run
RUNS ?= build/runs
OSC_TT ?= $(RUNS)/osc_tt
OSC_SS_HOT ?= $(RUNS)/osc_ss_hot
OSC_FF_COLD ?= $(RUNS)/osc_ff_cold
MODEL_TT ?= $(RUNS)/model_tt
COLDSTART ?= $(RUNS)/coldstart_tt
MATRIX_RUN ?= $(RUNS)/matrix_jitter
PLOT_LABEL ?= runs of commit $(shell git rev-parse --short HEAD), extracted stage
# dj_pp_ps of the loop bench's settling runs in the timed CI run of commit 956e346
LOOP_DJ ?= tt=15.3 ss_hot=17.2 ff_cold=9.8
LOOP_RUN ?= timed CI run of commit 956e346

coldstart-trace: rtl
	$(PYTHON) scripts/coldstart_trace.py $(COLDSTART) --corner tt --ratio 10

plots: venv
	$(PYTHON) scripts/plot_datasheet.py --osc tt=$(OSC_TT) ss_hot=$(OSC_SS_HOT) ff_cold=$(OSC_FF_COLD) \
		--coldstart $(COLDSTART) --model $(MODEL_TT) --matrix-run $(MATRIX_RUN) --loop-dj $(LOOP_DJ) \
		--loop-run "$(LOOP_RUN)" --label "$(PLOT_LABEL)" --out doc $(if $(LOOP_TT),--loop $(LOOP_TT))

# Regenerate the sizing tables from the kit's models
tables: venv
	$(PYTHON) scripts/make_tables.py

# Run the tests
test: all
	$(PYTHON) -m pytest -q tests

# Run the typical-corner loop
loop: all
	signoff sim signoff/pll.toml loop --corner tt

# Run each block's shortest bench at the crossings of the corners and write doc/crossings.md
crossings: all
	$(PYTHON) scripts/crossings.py run

# Take the logic through the stock flow to a routed layout
flow: venv
	$(PYTHON) flow/run_flow.py

# Run every check of the sign-off
signoff: all
	signoff run signoff/pll.toml
	signoff run signoff/stage.toml

clean:
	rm -rf build
