# tuplatch: build, tests and sign-off

IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= python3
VENV     := build/venv
BUILD    := build/rtl
RTL      := rtl/tuplatch_ctrl.sv

.PHONY: all setup rtl stimulus netlist test test-rtl tt plots signoff clean

all: rtl stimulus netlist

# Python packages the tests use, in a virtual environment of the build
setup: $(VENV)/.done

$(VENV)/.done:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q pytest
	touch $@

# Co-simulated logic, loaded by ngspice's d_cosim
rtl: $(BUILD)/tuplatch_ctrl.vvp

$(BUILD)/tuplatch_ctrl.vvp: rtl/tuplatch_ctrl_cosim.sv $(RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s tuplatch_ctrl_cosim -o $@ $^

# Request tables and initial cell states of the whole-circuit benches
stimulus: build/stimulus/.done

build/stimulus/.done: tuplatch/pattern.py
	$(PYTHON) -m tuplatch.pattern build/stimulus
	touch $@

# The array netlist is generated and committed; this fails if it is stale
netlist:
	$(PYTHON) netlist/gen_array.py --check

# Icarus unit test of the search and decode
test-rtl: $(BUILD)/tb_ctrl.vvp
	$(VVP) -n $<

$(BUILD)/tb_ctrl.vvp: $(RTL) tests/rtl/tb_ctrl.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_ctrl -o $@ $^

$(BUILD):
	mkdir -p $@

# Unit tests of the measurements, the stimulus and the logic
test: setup all test-rtl
	$(VENV)/bin/python -m pytest -q tests

# Main job: the whole read path at the typical corner (calibration, checkerboard write and read)
tt: all
	signoff sim signoff/tuplatch.toml checkerboard --corner tt

# The datasheet's read waveform, from a checkerboard run at tt (about 15 minutes; CI does not run it)
plots: setup all
	$(VENV)/bin/python -m pip install -q matplotlib
	signoff sim signoff/tuplatch.toml checkerboard --corner tt -j 1 --out build/plots
	PYTHONPATH=. $(VENV)/bin/python doc/plots/plot_read.py build/plots/spec/checkerboard/tt/checkerboard.dat \
	  doc/read_tt.png "checkerboard at tt, schematic: the last write and the first three reads"

# Every configuration, as CI runs it
signoff: all
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; done

clean:
	rm -rf build
