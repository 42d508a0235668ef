# tuplatch: build, tests and sign-off

IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= python3
VENV     := build/venv
BUILD    := build/rtl
RTL      := rtl/tuplatch_ctrl.sv

.PHONY: all setup rtl stimulus netlist test test-rtl tt plots signoff clean layout rules layout-png

all: rtl stimulus netlist layout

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

# Unit tests of the measurements, the stimulus, the logic and the layout rule measurement, and that
# measurement on the drawn amplifier
test: setup all test-rtl rules
	$(VENV)/bin/python -m pytest -q tests

# Main job: the whole read path at the typical corner (calibration, checkerboard write and read)
tt: all
	signoff sim signoff/tuplatch.toml checkerboard --corner tt

# The datasheet's read waveform, from a checkerboard run at tt (about 15 minutes; CI does not run it)
plots: setup all
	$(VENV)/bin/python -m pip install -q matplotlib
	signoff sim signoff/tuplatch.toml checkerboard --corner tt -j 1 --out build/plots
	PYTHONPATH=. $(VENV)/bin/python doc/plots/plot_read.py build/plots/spec/checkerboard/tt/checkerboard.dat \
	  doc/read_tt.png "checkerboard at tt, extracted amplifier: the last write and the first three reads"

# Sense amplifier layout
layout: build/layout/sense_amp.gds

build/layout/sense_amp.gds: layout/sense_amp.py
	$(PYTHON) layout/sense_amp.py $@

# Latch-up tie reach and wide-metal spacing on the layout
rules: layout
	$(PYTHON) layout/rules.py build/layout/sense_amp.gds --cell sense_amp

# Picture of the layout for the documents
layout-png: layout
	$(PYTHON) layout/sense_amp.py build/layout/sense_amp.gds --png doc/sense_amp_layout.png

# Sense delay of the amplifier with its decaps fed from the rail, at tt, for the datasheet (CI does not run it)
.PHONY: railfed
railfed: all
	signoff sim signoff/tuplatch.toml sense_delay_railfed --corner tt -j 1 --out build/railfed

# Trip point of the amplifier at every trim code at tt, for the datasheet (CI does not run it; 8 minutes on one
# core on 26 December 2026)
.PHONY: trim-transfer
trim-transfer: setup all
	$(VENV)/bin/python -m pip install -q matplotlib
	signoff sim signoff/tuplatch.toml trim_transfer --corner tt -j 1 --out build/trim_transfer
	$(VENV)/bin/python doc/plots/plot_trim.py build/trim_transfer/spec/trim_transfer/tt/run.log doc/trim_transfer.png

# The logic through the kit's stock OpenROAD flow, timed at the slow and fast corners (about a minute)
.PHONY: flow
flow:
	$(PYTHON) flow/logic_flow.py

# Read model: its parameters fitted at every corner from transistor runs (committed in model/params), and SE to
# DOUT against the split, from 10 to 400 mV, in the model beside the transistors (CI does not run it)
MODEL_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
comma := ,
empty :=
space := $(empty) $(empty)
.PHONY: model-params
model-params: setup all
	$(VENV)/bin/python -m pip install -q matplotlib
	signoff sim signoff/tuplatch.toml model_sweep --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) -j 2 \
	  --out build/model
	for corner in $(MODEL_CORNERS); do \
	  cp build/model/spec/model_sweep/$$corner/model_params.txt model/params/$$corner.txt || exit 1; done
	$(VENV)/bin/python doc/plots/plot_delay.py \
	  --title "model_sweep: column 0 with the extracted amplifier against the read model, TRIM 0" \
	  $(foreach corner,$(MODEL_CORNERS),$(corner)=build/model/spec/model_sweep/$(corner)/sweep_transistor.txt,build/model/spec/model_sweep/$(corner)/sweep_model.txt) \
	  doc/delay_split.png

# Calibration of the read model over 2,000 drawn offsets a corner, from the committed parameters: sigma 8 mV as
# designed, and 16 mV so that the ends of the trim range are reached
.PHONY: records
records: setup
	$(VENV)/bin/python -m pip install -q matplotlib
	for corner in $(MODEL_CORNERS); do mkdir -p build/records/$$corner build/records/$$corner-wide && \
	  $(PYTHON) -m tuplatch.records model/params/$$corner.txt build/records/$$corner --draws 2000 --sigma 8 \
	  && $(PYTHON) -m tuplatch.records model/params/$$corner.txt build/records/$$corner-wide --draws 2000 \
	  --sigma 16 || exit 1; done
	$(VENV)/bin/python doc/plots/plot_residual.py \
	  --title "read model with tuplatch_ctrl: 2,000 offsets a corner, sigma 8 mV" \
	  $(foreach corner,$(MODEL_CORNERS),$(corner)=build/records/$(corner)/records.csv) doc/residual_model.png

# Each block's shortest bench at the crossings of the specification's ranges that the sign-off corners leave
# out, for the datasheet (CI does not run it; 11 minutes on two cores on 26 December 2026)
CROSSING_CORNERS := ss_cold_high,ss_hot_low,ff_hot_low,ff_cold_high,tt_rc_wcs,tt_rc_bcs,ss_cap_bcs,ff_cap_wcs
CROSSING_BENCHES := cell_read cell_snm cell_disturb write precharge cell_load wl timing_phases trim_range sa_hysteresis
.PHONY: crossings
crossings: all
	signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
	  -j 2 --out build/crossings

# Every configuration, as CI runs it
signoff: all
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; done

clean:
	rm -rf build
