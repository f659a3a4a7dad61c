# baftrim build and test

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

PDK_ROOT ?= /opt/pdk
STDCELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(STDCELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(STDCELLS)/spice/sky130_fd_sc_hd.spice

VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
export TMPDIR := /tmp

RTL := rtl/randomizer.sv
CONFIG := signoff/baftrim.toml

.PHONY: all test sim cost deps rtl gates unit logic signoff pending clean

all: rtl gates

# Python with the packages the project imports
deps: $(VENV)/.done
$(VENV)/.done: requirements.txt
	@echo "making $(VENV)"
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# randomizer for d_cosim, through Verilator
# vlnggen names its library after a .v source, so with .sv sources it writes .so and make renames it.
rtl: build/rtl/randomizer.so
build/rtl/randomizer.so: $(RTL) rtl/randomizer_cosim.sv
	@mkdir -p $(@D)
	rm -rf build/rtl/_obj_dir build/rtl/.so
	cd build/rtl && ngspice vlnggen -- --top-module randomizer_cosim -Wall $(abspath rtl/randomizer_cosim.sv) $(abspath $(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	mv build/rtl/.so $@

# randomizer on the kit's standard cells, for the power bench
gates: build/gates/randomizer_gates.spice
build/gates/randomizer_gates.spice: $(RTL) scripts/synth_randomizer.ys scripts/gates_to_spice.py $(VENV)/.done
	@mkdir -p $(@D)
	sed 's#{LIB}#$(LIBERTY)#g' scripts/synth_randomizer.ys > build/gates/synth.ys
	yosys -q -l build/gates/synth.log -s build/gates/synth.ys
	$(PYTHON) scripts/gates_to_spice.py build/gates/randomizer.json $(CELL_SPICE) $@

unit: deps
	@echo "unit tests"
	$(PYTHON) -m pytest -q tests

logic: deps
	@echo "logic benches"
	tests/logic/run.sh bench
	tests/logic/run.sh reset

signoff: all deps
	@echo "signoff run $(CONFIG)"
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: all unit logic signoff pending

# whole modulator at typical on the default sine, with a plot of its code and spectrum
# The randomizer reports every 32 clocks in the run's log, which is printed here each minute.
SIM_LOG := build/signoff/baftrim.sim.mod_sine/spec/mod_sine/tt/run.log
sim: all deps
	rm -f $(SIM_LOG)
	signoff sim $(CONFIG) mod_sine --corner tt & pid=$$!; \
	while kill -0 $$pid 2>/dev/null; do \
	    sleep 60; grep -s "randomizer:" $(SIM_LOG) | tail -n 1 || true; \
	done; \
	wait $$pid
	$(PYTHON) scripts/plot_code.py build/signoff/baftrim.sim.mod_sine/spec/mod_sine/tt/modulator.txt build/sim/modulator.png

# CPU time of one clock cycle of the whole modulator at three corners, one run at a time, outside CI
cost: all deps
	for corner in tt ss_cold ff_cold; do signoff sim benches/cost.toml mod_cost --corner $$corner; done

clean:
	rm -rf build
