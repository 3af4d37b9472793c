# boltburst-pa build, typical-corner benches and sign-off

PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := large ampm enable reenable powerdown novddl stability bias_loop system terminations_ac loadpull model wake seq

KLAYOUT ?= klayout
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all check setup tests signoff table epi-device crossed wake-check cb-kick stage-undamped clean gds png sweep plots

all: setup rtl gds table

# Python package and its tools
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

setup: $(VENV)/.installed

include rtl/rules.mk

tests: setup
	python3 -m pytest -q -n 4 tests

# every bench at the typical corner in one call on every core, then the results table
# A missed row (exit 1) still leaves its figures in the table; anything worse stops make.
CORES ?= $(shell nproc)
TABLE_OUT := build/signoff/boltburst.typical

table: setup rtl gds
	signoff sim signoff/boltburst.toml $(TYPICAL_BENCHES) --corner tt --samples 0 -j $(CORES) \
	    --out $(TABLE_OUT); \
	    status=$$?; [ $$status -le 1 ] || exit $$status
	python3 scripts/results_table.py $(TABLE_OUT) --config signoff/boltburst.toml

# drawn power stage; the script runs every time because it takes seconds
gds:
	$(KLAYOUT) -zz -r layout/pa_stage.py -rd output=build/gds/pa_stage.gds

# layout picture for the documentation
png: gds
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/pa_stage.gds doc/pa_stage_layout.png

# large-signal bench across the band at the four corners, in its own folder
SWEEP_OUT := build/signoff/boltburst.sweep
SWEEP_CORNERS := tt,ss_cold,ss_hot,ff_cold
SWEEP_FREQUENCIES := 24e9,25e9,26e9,27e9,28e9,29e9,30e9

# A missed row (exit 1) still leaves every run's figures; anything worse stops make.
sweep: setup gds
	signoff sim signoff/boltburst.toml large --corner $(SWEEP_CORNERS) --samples 0 \
	    --at fc=$(SWEEP_FREQUENCIES) -j 2 --out $(SWEEP_OUT); \
	    status=$$?; [ $$status -le 1 ] || exit $$status

# datasheet plots from a sign-off run, with the sweep's band when it is there
# The titles name the runs, so PLOT_NAME (and SWEEP_NAME with a sweep) must be given,
# for example PLOT_NAME="clean-clone CI run of 1234abc".
PLOT_RUN ?= build/signoff/boltburst/spec
plots: setup
	@test -n "$(PLOT_NAME)" || { echo "set PLOT_NAME to the run's name" >&2; exit 2; }
	python3 scripts/plots.py $(PLOT_RUN) doc --name "$(PLOT_NAME)" \
	    $(if $(wildcard $(SWEEP_OUT)/spec/large),--sweep $(SWEEP_OUT)/spec --sweep-name "$(SWEEP_NAME)")

# every configuration side by side, each log printed when all have ended
# The smaller runs fit beside boltburst's, whose planted faults leave most cores idle at its end.
signoff: setup rtl gds
	@mkdir -p build/signoff; \
	pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/signoff/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	failed=0; \
	for pid in $$pids; do wait $$pid || failed=1; done; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    cat build/signoff/$$(basename $$config .toml).log; \
	done; \
	exit $$failed

check: tests signoff

# one npn13G2 driven into saturation at ss_hot, at steps from 1 ps to 0.35 fs, with the kit's
# card and with its epi charge at zero, outside CI
# signoff exits 1 here because the bench reads no cell netlist, so the figures are taken from
# the bench's own log, which holds them only when every run finished.
EPI_DEVICE_OUT := build/signoff/epi_device

epi-device: setup
	signoff sim signoff/step/step.toml epi_device --corner ss_hot --samples 0 --out $(EPI_DEVICE_OUT); \
	    status=$$?; [ $$status -le 1 ] || exit $$status
	grep ' = ' $(EPI_DEVICE_OUT)/spec/epi_device/ss_hot/command.log

# crossed corners, outside CI: each block's shortest bench, then the table of their rows
CROSSED_CORNERS := ss_cold_hv,ff_hot_lv,slow_passives_fast_devices,fast_passives_slow_devices,sf_cold_lv,fs_hot_hv
CROSSED_BENCHES := mirror_dc divider_dc large enable powerdown novddl stability

crossed: setup rtl gds
	@for bench in $(CROSSED_BENCHES); do \
	    signoff sim signoff/crossed/crossed.toml $$bench --corner $(CROSSED_CORNERS) --samples 0; \
	    status=$$?; [ $$status -le 1 ] || exit $$status; \
	done
	python3 scripts/results_table.py build/signoff crossed

# carrier-on wake-up on the transistors beside the model's figure, outside CI
# Each carrier run takes about an hour of CPU, so the two corners run side by side.
WAKE_CHECK_CORNERS := tt,ss_cold

wake-check: setup rtl gds
	rm -rf build/signoff/wake_check.sim.wake_carrier build/signoff/wake_check.sim.wake
	@failed=0; \
	for bench in wake_carrier wake; do \
	    signoff sim signoff/wake_check/wake_check.toml $$bench --corner $(WAKE_CHECK_CORNERS) --samples 0 -j 2 || failed=1; \
	done; \
	python3 scripts/wake_check_table.py build/signoff $(WAKE_CHECK_CORNERS) || failed=1; \
	exit $$failed

# 0.1 ps current kick at one cascode base of the stage and its ring-down, outside CI
# One run at each of one and two times the cascode-base path's estimate.
# The stage is extracted from its drawing; CB_KICK_VIEW=--schematic runs its schematic instead.
CB_KICK_CORNER := ff_cold
CB_KICK_VIEW :=

cb-kick: setup rtl gds
	rm -rf build/signoff/cb_kick.sim.cb_kick
	signoff sim signoff/cb_kick/cb_kick.toml cb_kick --corner $(CB_KICK_CORNER) $(CB_KICK_VIEW) --samples 0 \
	    --at cb_scale=1,2 -j 2

# the stage with its bypass resistors shorted, to show what they do, outside CI
# The copy is written from spice/pa_stage.spice each time, so it follows the stage's own edits.
# A missed row (exit 1) is what this run may show; anything worse stops make.
stage-undamped: setup rtl gds
	rm -rf build/undamped build/signoff/undamped
	mkdir -p build/undamped
	sed -e '/^xr_byp_[pn] /d' -e 's/^xc_cb_\([pn]\) cap_\([pn]\) /xc_cb_\1 byp_\2 /' \
	    spice/pa_stage.spice > build/undamped/pa_stage.spice
	@grep -q '^xc_cb_p byp_p ' build/undamped/pa_stage.spice && ! grep -q 'cap_[pn]' build/undamped/pa_stage.spice \
	    || { echo "the stage's bypass no longer reads as expected; build/undamped/pa_stage.spice not written right" >&2; exit 2; }
	signoff sim signoff/cb_kick/undamped.toml stage_stability --corner $(CB_KICK_CORNER) --schematic --samples 0 -j 2 \
	    --out build/signoff/undamped/stage_stability; \
	    status=$$?; [ $$status -le 1 ] || exit $$status
	signoff sim signoff/cb_kick/undamped.toml cb_kick --corner $(CB_KICK_CORNER) --schematic --samples 0 \
	    --at cb_scale=1,2 -j 2 --out build/signoff/undamped/cb_kick; \
	    status=$$?; [ $$status -le 1 ] || exit $$status

clean:
	rm -rf build
