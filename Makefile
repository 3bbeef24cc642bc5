PYTHON ?= python3
CONFIG := signoff/lausc.toml

.PHONY: all deps gmid netlists cosim test sim signoff clean

all: cosim

# install the Python packages that pyproject.toml names
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check ".[test,plot]"

gmid:
	$(PYTHON) tools/gmid.py --out gmid

netlists:
	$(PYTHON) tools/filter_netlist.py --out spice/lausc_filter_caps.spice
	$(PYTHON) tools/clock_pwl.py --out tb/clock.spice

cosim: build/cosim/lausc_cal_cosim.so

build/cosim/lausc_cal_cosim.so: rtl/lausc_cal.sv rtl/lausc_cal_cosim.sv tools/build_cosim.sh
	sh tools/build_cosim.sh

test: deps
	$(PYTHON) -m pytest -v tests

sim: deps cosim
	signoff sim $(CONFIG) step --corner tt
	$(PYTHON) tools/plot_step.py build/signoff/lausc.sim.step/spec/step/tt doc/step_response.png

signoff: cosim
	signoff run $(CONFIG)

clean:
	rm -rf build
