# ------------------------------------------------------------------------------
# Makefile  segboostdq build, lane run and checks
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/segboostdq.toml
CORNER  ?= tt
JOBS    ?= 2
CELLS   := clkbuf ser2 qmux predrv sst_slice cm_sel cm_bit cm_bias \
           rx_term vref_dac strongarm strobe_rx strobe_qgen phase_dly \
           zq_leg cal_swap
BENCHES := qmux cm_ripple cm_step phase_dly strobe strongarm zq
CROSSED := $(BENCHES) slicer driver
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export TMPDIR := /tmp

.PHONY: all setup cells lane test check model-sets benches crossed channel-plot logic training-plot \
        crosstalk-plot clean

all: cells

# ------------------------------------------------------------------------------
# Set-up and build
# ------------------------------------------------------------------------------
setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build
	touch $@

cells: setup $(CELLS:%=build/cells/%.sp) build/units.sp

build/cells/%.sp: cells/%.sch cells/%.sym tools/netlist.py
	$(PYTHON) tools/netlist.py $*

# weighted copies for the equal slicer loads of the phase_dly and strobe benches
build/units.sp: build/cells/strongarm.sp tools/unit_cells.py segboostdq/slicebank.py
	$(PYTHON) tools/unit_cells.py strongarm

# ------------------------------------------------------------------------------
# Lane at one corner
# ------------------------------------------------------------------------------
lane: cells
	signoff sim $(CONFIG) lane --corner $(CORNER)

model-sets: cells
	$(PYTHON) tools/model_sets.py

# ------------------------------------------------------------------------------
# Block benches and plots
# ------------------------------------------------------------------------------
benches: cells
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

crossed: cells
	$(PYTHON) tools/crossed.py -j $(JOBS) $(CROSSED)

channel-plot: setup
	$(PYTHON) benches/channel.py --plot

# ------------------------------------------------------------------------------
# Byte controller: cocotb bench on the model sets, training trace
# ------------------------------------------------------------------------------
logic: setup
	$(PYTHON) benches/logic.py

training-plot: setup
	$(PYTHON) tools/training_plot.py

# model eye against neighbour phase, on the committed model sets
crosstalk-plot: setup
	$(PYTHON) tools/crosstalk_phase.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

check: cells test
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
