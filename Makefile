PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/durmast_tia.toml
CORNER ?= tt

.PHONY: setup main sim test pytest signoff prbs plots layout layout-png clean

# python packages the benches' scripts and tests import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy scipy matplotlib pytest

# the whole receiver from enable at one corner: PRBS eye and bit errors
main: setup
	signoff sim $(CONFIG) rx --corner $(CORNER)

# one bench at one corner while designing: make sim BENCH=ac CORNER=ss_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff:
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# datasheet plots from the run folders of the last whole signoff run
plots:
	$(PYTHON) doc/plots.py

# the drawn core, from its script, and its picture
layout:
	$(PYTHON_EXE) layout/core.py build/layout/core.gds

layout-png: layout
	$(PYTHON_EXE) doc/layout_png.py build/layout/core.gds doc/layout.png

prbs:
	$(PYTHON) -m meas.prbs > benches/prbs7.inc

clean:
	rm -rf build
