PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/durmast_tia.toml
CORNER ?= tt
# simulations side by side in the sweep targets
JOBS ?= 2

CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold

.PHONY: setup main sim test pytest signoff prbs plots datasheet layout layout-png bursts phases startup-mean crossings sensitivity clean

# python packages the benches' scripts and tests import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy scipy matplotlib pytest

# the whole receiver from enable at one corner: PRBS eye and bit errors
main: setup layout
	signoff sim $(CONFIG) rx --corner $(CORNER)

# one bench at one corner while designing: make sim BENCH=ac CORNER=ss_hot
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: setup layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff:
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# datasheet and its plots from the last whole signoff run of both configurations
# make datasheet RUN_NAME="CI run at commit <hash>" CROSSINGS_VALUES=build/crossings/spec/values.csv
RUN ?= build/signoff/durmast_tia
CORE_RUN ?= build/signoff/core
RUN_NAME ?=
CROSSINGS_VALUES ?=
NAMED := $(if $(RUN_NAME),--run-name "$(RUN_NAME)")

plots:
	$(PYTHON) doc/plots.py $(RUN) $(NAMED)

datasheet: plots
	$(PYTHON) -m meas.datasheet $(RUN) --core $(CORE_RUN) --out doc/datasheet.md $(NAMED) \
		$(if $(CROSSINGS_VALUES),--crossings $(CROSSINGS_VALUES))

# the drawn core, from its script, and its picture
layout:
	$(PYTHON_EXE) layout/core.py build/layout/core.gds

layout-png: layout
	$(PYTHON_EXE) doc/layout_png.py build/layout/core.gds doc/layout.png

# enable gaps from a settled enabled state and pulses from a settled power-down, five corners,
# then loud and soft burst pairs with en low between them
# a missed row (exit 1) is a result to record, so the table is still written; any other failure stops
BURST_GAPS := signoff sim $(CONFIG) burst --corner $(CORNERS) -j $(JOBS) --out build/bursts/gaps --at en_high=400n --at en_low=0.5n,1n,1.5n,2n,3n,5n,20n,100n,1000n
BURST_PULSES := signoff sim $(CONFIG) burst --corner $(CORNERS) -j $(JOBS) --out build/bursts/pulses --at en_high=10n,30n,60n --at en_low=1u
BURST_PAIRS := signoff sim $(CONFIG) pair --corner $(CORNERS) -j $(JOBS) --out build/bursts/pairs --at loud_first=1,0 --at gap=0,1n,20n

bursts: layout
	$(BURST_GAPS) || test $$? -eq 1
	$(BURST_PULSES) || test $$? -eq 1
	$(BURST_PAIRS) || test $$? -eq 1
	$(PYTHON) -m meas.bursts build/bursts/gaps build/bursts/pulses --pairs build/bursts/pairs \
		--command "$(BURST_GAPS)" --command "$(BURST_PULSES)" --command "$(BURST_PAIRS)" > build/bursts/bursts.md
	mv build/bursts/bursts.md doc/bursts.md

# the PRBS start against the offset loop, over 16 bits at the five corners
PHASES_RUN := signoff sim $(CONFIG) rx --corner $(CORNERS) -j $(JOBS) --out build/phases --at prbs_phase=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15

phases: layout
	$(PHASES_RUN) || test $$? -eq 1
	$(PYTHON) -m meas.phases build/phases --command "$(PHASES_RUN)" > build/phases/phases.md
	mv build/phases/phases.md doc/phases.md

# start-up with the 10 uA photocurrent mean, nominal and 30 mismatch samples
STARTUP_MEAN_RUN := signoff sim $(CONFIG) startup --corner tt,ss_cold,ff_hot --samples 30 -j $(JOBS) --out build/startup_mean --at light_mean=10u

startup-mean: layout
	$(STARTUP_MEAN_RUN) || test $$? -eq 1
	$(PYTHON) -m meas.startup_mean build/startup_mean --command "$(STARTUP_MEAN_RUN)" > build/startup_mean/startup_mean.md
	mv build/startup_mean/startup_mean.md doc/startup_mean.md

# every testbench once at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_bcs,ff_wcs,ff_hot_low,ss_cold_high
BENCHES := ac noise psrr wake wake_poweron burst supply loop cmloop startup rx
CROSSINGS_RUN := signoff sim sweeps/crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossings

crossings: layout
	$(CROSSINGS_RUN) || test $$? -eq 1
	$(PYTHON) -m meas.crossings build/crossings/spec/values.csv --command "$(CROSSINGS_RUN)" > build/crossings/crossings.md
	mv build/crossings/crossings.md doc/crossings.md

# the model at the five corners and its PRBS15 sensitivity estimate, outside CI
SENSITIVITY_RUN := signoff sim $(CONFIG) model --corner $(CORNERS) -j 3 --out build/model

sensitivity: layout
	$(SENSITIVITY_RUN) || test $$? -eq 1
	$(PYTHON) -m model.sensitivity build/model/spec/model --command "$(SENSITIVITY_RUN)" > build/model/sensitivity.md
	mv build/model/sensitivity.md doc/sensitivity.md

# the testbenches' bit patterns and their seeded noise current
prbs:
	$(PYTHON) -m meas.prbs --bits 2400 > benches/prbs7.inc
	$(PYTHON) -m meas.prbs --pattern runs --bits 820 > benches/runs.inc
	$(PYTHON) -m meas.noise_pwl > benches/noise_current.inc

clean:
	rm -rf build
