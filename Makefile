# the layout runs with a python that has the klayout module, resolved before the
# project's environment goes first on PATH
PYTHON_EXE ?= python3
PYTHON_EXE := $(shell command -v $(PYTHON_EXE))
BASE_PYTHON := $(shell command -v python3)

# the project's own environment, first on PATH for every recipe, so that the benches' post
# commands (python3 -m ...) that signoff starts run in it too
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIG := signoff/durmast_tia.toml
CORNER ?= tt
# simulations side by side in the sweep targets
JOBS ?= 2

CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold

.PHONY: setup main sim test pytest signoff prbs plots datasheet layout layout-png bursts phases startup-mean crossings sensitivity clean

# python packages the benches' scripts and tests import, in build/venv
setup: $(VENV)/installed

$(VENV)/installed:
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy scipy matplotlib pytest
	touch $@

# the whole receiver from enable at one corner: PRBS eye and bit errors
main: setup layout
	signoff sim $(CONFIG) rx --corner $(CORNER)

# one bench at one corner while designing: make sim BENCH=ac CORNER=ss_hot
sim: setup layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: setup layout pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: setup
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# datasheet and its plots from the last whole signoff run of both configurations, named by
# the commit it ran at (by default the checkout's), never by its folder
# make datasheet RUN_NAME="CI run at commit <hash>" CROSSINGS_VALUES=build/crossings/spec/values.csv
RUN ?= build/signoff/durmast_tia
CORE_RUN ?= build/signoff/core
RUN_NAME ?= signoff run at commit $(shell git rev-parse --short HEAD)
CROSSINGS_VALUES ?=
NAMED := --run-name "$(RUN_NAME)"

plots: setup
	$(PYTHON) -m docgen.plots $(RUN) $(NAMED)

datasheet: plots
	$(PYTHON) -m docgen.datasheet $(RUN) --core $(CORE_RUN) --out doc/datasheet.md $(NAMED) \
		$(if $(CROSSINGS_VALUES),--crossings $(CROSSINGS_VALUES))

# the drawn core, from its script, and its picture
layout:
	@test -n "$(PYTHON_EXE)" || { echo "no python with the klayout module: set PYTHON_EXE" >&2; exit 1; }
	$(PYTHON_EXE) layout/core.py build/layout/core.gds

layout-png: layout
	$(PYTHON_EXE) docgen/layout_png.py build/layout/core.gds doc/layout.png

# enable gaps from a settled enabled state and pulses from a settled power-down, five corners,
# then loud and soft burst pairs with en low between them
# a missed row (exit 1) is a result to record, so the table is still written; any other failure stops
BURST_GAPS := signoff sim $(CONFIG) burst --corner $(CORNERS) -j $(JOBS) --out build/bursts/gaps --at en_high=400n --at en_low=0.5n,1n,1.5n,2n,3n,5n,20n,100n,1000n
BURST_PULSES := signoff sim $(CONFIG) burst --corner $(CORNERS) -j $(JOBS) --out build/bursts/pulses --at en_high=10n,30n,60n --at en_low=1u
BURST_PAIRS := signoff sim $(CONFIG) pair --corner $(CORNERS) -j $(JOBS) --out build/bursts/pairs --at loud_first=1,0 --at gap=0,1n,20n

bursts: setup layout
	$(BURST_GAPS) || test $$? -eq 1
	$(BURST_PULSES) || test $$? -eq 1
	$(BURST_PAIRS) || test $$? -eq 1
	$(PYTHON) -m docgen.bursts build/bursts/gaps build/bursts/pulses --pairs build/bursts/pairs \
		--command "$(BURST_GAPS)" --command "$(BURST_PULSES)" --command "$(BURST_PAIRS)" > build/bursts/bursts.md
	mv build/bursts/bursts.md doc/bursts.md

# the PRBS start against the offset loop, over 16 bits at the five corners
PHASES_RUN := signoff sim $(CONFIG) rx --corner $(CORNERS) -j $(JOBS) --out build/phases --at prbs_phase=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15

phases: setup layout
	$(PHASES_RUN) || test $$? -eq 1
	$(PYTHON) -m docgen.phases build/phases --command "$(PHASES_RUN)" > build/phases/phases.md
	mv build/phases/phases.md doc/phases.md

# start-up with the 10 uA photocurrent mean, nominal and 30 mismatch samples
STARTUP_MEAN_RUN := signoff sim $(CONFIG) startup --corner tt,ss_cold,ff_hot --samples 30 -j $(JOBS) --out build/startup_mean --at light_mean=10u

startup-mean: setup layout
	$(STARTUP_MEAN_RUN) || test $$? -eq 1
	$(PYTHON) -m docgen.startup_mean build/startup_mean --command "$(STARTUP_MEAN_RUN)" > build/startup_mean/startup_mean.md
	mv build/startup_mean/startup_mean.md doc/startup_mean.md

# every testbench once at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_bcs,ff_wcs,ff_hot_low,ss_cold_high
BENCHES := ac noise psrr wake wake_poweron burst supply loop cmloop startup rx
CROSSINGS_RUN := signoff sim sweeps/crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossings

crossings: setup layout
	$(CROSSINGS_RUN) || test $$? -eq 1
	$(PYTHON) -m docgen.crossings build/crossings/spec/values.csv --command "$(CROSSINGS_RUN)" > build/crossings/crossings.md
	mv build/crossings/crossings.md doc/crossings.md

# the model at the five corners and its PRBS15 sensitivity estimate, outside CI
SENSITIVITY_RUN := signoff sim $(CONFIG) model --corner $(CORNERS) -j 3 --out build/model

sensitivity: setup layout
	$(SENSITIVITY_RUN) || test $$? -eq 1
	$(PYTHON) -m docgen.sensitivity build/model/spec/model --command "$(SENSITIVITY_RUN)" > build/model/sensitivity.md
	mv build/model/sensitivity.md doc/sensitivity.md

# the testbenches' bit patterns and their seeded noise current
prbs: setup
	$(PYTHON) -m meas.prbs --bits 2400 > benches/prbs7.inc
	$(PYTHON) -m meas.prbs --pattern runs --bits 820 > benches/runs.inc
	$(PYTHON) -m meas.noise_pwl > benches/noise_current.inc

clean:
	rm -rf build
