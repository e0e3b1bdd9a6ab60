# nano-scaler: builds, the whole filter at tt, tests and sign-off

SIGNOFF_CONFIG := signoff/nano_scaler.toml
COSIM := build/cosim/cal_sar_cosim.so

.PHONY: all cosim run test signoff crossings sensitivity layout layout-check layout-plot clean

all: cosim

cosim: $(COSIM)

$(COSIM): rtl/cal_sar.sv rtl/cal_sar_cosim.sv tools/build_cosim.sh
	bash tools/build_cosim.sh build/cosim

# Power-up calibration and AC response of the whole filter at tt. Exit 0: every row met,
# 1: a row missed, 2: the run failed.
run: cosim
	python3 tools/run_bench.py calibrated --config $(SIGNOFF_CONFIG) --corner tt --out build/run --minutes 18 \
		--about "power-up calibration, then AC at the code it chose and at code 16"

# Each block's shortest bench once at every crossing of the ranges, outside CI: rewrites doc/crossings.md
crossings: cosim
	python3 crossings/run.py --jobs 2

# Gate-source sensitivity of the OTA's and scaler_c1's DC error currents at tt and ss_hot: rewrites doc/sensitivity.md
sensitivity:
	python3 tools/sensitivity.py report

# scaler_c1 drawn by Magic from its netlist, then the kit-rule scripts on it
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/scaler_c1.gds

build/layout/scaler_c1.gds: layout/scaler_c1.tcl layout/add_extblock.py cells/scaler_c1.spice
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/scaler_c1.tcl < /dev/null
	$(PYTHON_EXE) layout/add_extblock.py $@

layout-check: layout
	$(PYTHON_EXE) tools/kit_rules/lu_b.py build/layout/scaler_c1.gds --cell scaler_c1
	$(PYTHON_EXE) tools/kit_rules/wide_metal.py build/layout/scaler_c1.gds --cell scaler_c1

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/scaler_c1.gds doc/scaler_c1_layout.png

# Reset test of cal_sar in Icarus: every output known after reset, the comparator unknown until its first strobe
.PHONY: logic-reset flow

logic-reset:
	python3 benches/logic_reset.py

# cal_sar through calibrations with known answers on node a's ramp: failures = 0
.PHONY: logic-tb

logic-tb:
	python3 benches/logic_tb.py

# cal_sar through the stock ORFS flow on sg13g2_stdcell and the kit's DRC, in build/flow, with the slack at both corners
flow:
	python3 benches/flow.py

test: cosim
	python3 -m pytest -q tests

signoff: cosim
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build

# Real-number model of the filter with cal_sar, compiled in Icarus; benches/model.py writes its parameters and runs it
MODEL_SOURCES := model/parameters.sv model/complex_math.sv model/ota.sv model/scaler.sv model/comparator.sv \
	model/nano_scaler_model.sv rtl/cal_sar.sv

.PHONY: model

model: build/model/nano_scaler_model.vvp

build/model/nano_scaler_model.vvp: $(MODEL_SOURCES)
	mkdir -p build/model
	iverilog -g2012 -Wall -Wno-timescale -s nano_scaler_model -o $@ $(MODEL_SOURCES)

# doc/datasheet.md and its plots in doc/datasheet/, from the last sign-off run in build/signoff/nano_scaler
.PHONY: datasheet

datasheet:
	$(PYTHON_EXE) tools/datasheet.py

# The model's calibration over 32 steps of node a's DC error at each corner, on the parameters of the last
# sign-off run's model bench: rewrites doc/model_sweep.md
.PHONY: model-sweep

model-sweep:
	python3 tools/model_sweep.py
