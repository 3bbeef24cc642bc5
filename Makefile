PYTHON ?= python3
CONFIG := signoff/lausc.toml

.PHONY: all deps gmid netlists cosim layout extract rules test sim signoff clean

all: cosim extract

# install the Python packages that pyproject.toml names
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check ".[test,plot]"

gmid:
	$(PYTHON) tools/gmid.py --out gmid

netlists:
	$(PYTHON) tools/filter_netlist.py --out spice/lausc_filter_caps.spice
	$(PYTHON) tools/clock_pwl.py --out tb/clock.spice

cosim: build/cosim/lausc_cal_cosim.so

# the drawn core, and the project's own check of LU.b and the wide-line spacing on it
layout: build/gds/lausc_core.gds

build/gds/lausc_core.gds: layout/lausc_core.py
	$(PYTHON) layout/lausc_core.py $@

# Magic's extraction (capacitance only), with its fingers joined into the schematic's devices
extract: build/pex/lausc_core.spice

build/pex/lausc_core.spice: build/gds/lausc_core.gds tools/merge_fingers.py spice/lausc_core.spice spice/lausc_ota.spice spice/lausc_cmfb.spice
	signoff extract signoff/lausc_core.toml lausc_core -D pex=
	$(PYTHON) tools/merge_fingers.py build/extracted/lausc_core.spice --out $@

rules: layout
	$(PYTHON) tools/layout_rules.py build/gds/lausc_core.gds --cell lausc_core

build/cosim/lausc_cal_cosim.so: rtl/lausc_cal.sv rtl/lausc_cal_cosim.sv tools/build_cosim.sh
	sh tools/build_cosim.sh

test: deps
	$(PYTHON) -m pytest -v tests

sim: deps cosim extract
	signoff sim $(CONFIG) step --corner tt
	$(PYTHON) tools/plot_step.py build/signoff/lausc.sim.step/spec/step/tt doc/step_response.png

signoff: cosim extract
	signoff run $(CONFIG)

clean:
	rm -rf build
