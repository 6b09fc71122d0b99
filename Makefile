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
        bathtub margin-scan crosstalk-plot wireload wireload-cells wireload-runs wireload-report \
        logic-size rtl-sim clean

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

# Verilator build of the controller bench, which every training run takes
# while its stamp matches the sources; runs build their own otherwise
rtl-sim: setup
	$(PYTHON) tools/rtl_sim.py

build/cells/%.sp: cells/%.sch cells/%.sym tools/netlist.py
	$(PYTHON) tools/netlist.py $*

# weighted copies for the equal slicer loads of the phase_dly and strobe benches
build/units.sp: build/cells/strongarm.sp tools/unit_cells.py segboostdq/slicebank.py
	$(PYTHON) tools/unit_cells.py strongarm

# ------------------------------------------------------------------------------
# Lane at one corner
# ------------------------------------------------------------------------------
lane: cells rtl-sim
	signoff sim $(CONFIG) lane --corner $(CORNER)

model-sets: cells rtl-sim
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
# Margins: the model's error-rate estimate, the lane's far pad under a
# software slicer
# ------------------------------------------------------------------------------
MARGIN_RUN = build/margin_scan/$(CORNER)

bathtub: setup
	$(PYTHON) tools/plot_bathtub.py

# The plot is drawn even when a row of the lane fails, and the target then
# returns the lane's status.
margin-scan: cells rtl-sim
	@commit=$$(git describe --always --dirty); status=0; \
	SEGBOOSTDQ_KEEP_WAVES=1 signoff sim $(CONFIG) lane --corner $(CORNER) --out $(MARGIN_RUN) || status=$$?; \
	$(PYTHON) tools/margin_scan.py $(MARGIN_RUN)/spec/lane/$(CORNER) --corner $(CORNER) --commit $$commit \
	    && exit $$status

# ------------------------------------------------------------------------------
# Byte controller: cocotb bench on the model sets, training trace
# ------------------------------------------------------------------------------
logic: setup rtl-sim
	$(PYTHON) benches/logic.py

training-plot: setup rtl-sim
	$(PYTHON) tools/training_plot.py

# ASAP7 cells, flip-flops and slow-corner setup slack of the controller or of
# the modules named in TOP, each mapped alone (binds nothing)
TOP ?= dq_byte_ctrl

logic-size:
	$(PYTHON) tools/logic_size.py $(TOP)

# model eye against neighbour phase, on the committed model sets
crosstalk-plot: setup
	$(PYTHON) tools/crosstalk_phase.py

# ------------------------------------------------------------------------------
# Driver, current stage and pad at doubled wire loads (binds nothing)
# ------------------------------------------------------------------------------
WIRELOAD       := build/wireload
WIRELOAD_CELLS := predrv sst_slice cm_sel cm_bit cm_bias
NOMINAL        ?= build/signoff/segboostdq
NOMINAL_LABEL  ?= the sign-off run in $(NOMINAL)
WIRELOAD_SIM   := SEGBOOSTDQ_LEVELS=$(WIRELOAD)/spice signoff sim $(CONFIG) \
                  -D cells=$(WIRELOAD)/cells -D decks=$(WIRELOAD)
WIRELOAD_REPORT = $(PYTHON) tools/wireload.py report --config $(CONFIG) \
                  --nominal $(NOMINAL) --nominal-label "$(NOMINAL_LABEL)" \
                  --doubled $(WIRELOAD)/lane $(WIRELOAD)/blocks --label "the wireload run of $$(cat $(WIRELOAD)/commit)" \
                  --cells $(WIRELOAD_CELLS) --time $(WIRELOAD)/time.txt --out doc/wireload.rst

wireload: wireload-runs
	$(WIRELOAD_REPORT)

wireload-cells: cells rtl-sim
	rm -rf $(WIRELOAD)
	mkdir -p $(WIRELOAD)/cells
	cp $(CELLS:%=build/cells/%.sp) $(WIRELOAD)/cells/
	$(PYTHON) tools/netlist.py --wire-load 0.30f --out $(WIRELOAD)/cells $(WIRELOAD_CELLS)
	$(PYTHON) tools/wireload.py level spice/cm_boost.sp $(WIRELOAD)/spice/cm_boost.sp
	cp benches/cm_step.sp benches/cm_ripple.sp $(WIRELOAD)/

# The lane takes two cores and the block benches one. A missed row is a
# result here, so sim's exit code is not taken: the report fails on any
# figure that a run did not print.
wireload-runs: wireload-cells
	git describe --always --dirty > $(WIRELOAD)/commit
	/usr/bin/time -f "%U %S %e" -o $(WIRELOAD)/time.txt sh -c '\
	  $(WIRELOAD_SIM) lane --corner tt,ss_hot -j 2 --out $(WIRELOAD)/lane \
	    > $(WIRELOAD)/lane.log 2>&1 & \
	  $(WIRELOAD_SIM) driver cm_step cm_ripple --corner tt,ss_hot,ss_cold,ff_cold -j 1 \
	    --out $(WIRELOAD)/blocks > $(WIRELOAD)/blocks.log 2>&1; \
	  wait; true'

wireload-report:
	$(WIRELOAD_REPORT)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

check: cells rtl-sim test
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
