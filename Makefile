# nano-scaler: builds, the whole filter at tt, tests and sign-off

SIGNOFF_CONFIG := signoff/nano_scaler.toml
COSIM := build/cosim/cal_sar_cosim.so

.PHONY: all cosim run test signoff corners clean

all: cosim

cosim: $(COSIM)

$(COSIM): rtl/cal_sar.sv rtl/cal_sar_cosim.sv tools/build_cosim.sh
	bash tools/build_cosim.sh build/cosim

# Power-up calibration and AC response of the whole filter at tt
run: cosim
	signoff sim $(SIGNOFF_CONFIG) calibrated --corner tt --out build/run -j 1

test: cosim
	python3 -m pytest -q tests

signoff: cosim
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build
