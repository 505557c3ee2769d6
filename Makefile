# seaglass-therm build and test entry points
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/vlng/therm_ctrl_cosim.so

.PHONY: all deps cosim layout tables constants conversion conversion-corners conversion-crossed flow test pytest signoff clean

all: cosim layout

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

cosim: $(COSIM)

# vlnggen names its output after the first .v file and works in the current folder
$(COSIM): benches/therm_ctrl_cosim.v rtl/therm_ctrl.sv
	rm -rf build/vlng && mkdir -p build/vlng
	cd build/vlng && ngspice -- vlnggen -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
		--top-module therm_ctrl_cosim ../../benches/therm_ctrl_cosim.v ../../rtl/therm_ctrl.sv \
		> vlnggen.log 2>&1 || (tail -40 vlnggen.log; exit 1)
	@test -f $@ || (tail -40 build/vlng/vlnggen.log; exit 1)

layout:
	mkdir -p build/gds
	$(PYTHON) layout/therm_dac.py build/gds/therm_dac.gds

tables:
	$(PYTHON) -m seaglass_therm.gmid --out build/tables

constants:
	$(PYTHON) -m seaglass_therm.fit_constants

conversion: deps cosim layout
	$(SIGNOFF) sim signoff/seaglass_therm.toml conversion --corner tt

# The conversion bench runs 32 fine cycles at the extremes unless told otherwise.
conversion-corners: deps cosim layout
	CONVERSION_FINE_CYCLES=100 $(SIGNOFF) sim signoff/seaglass_therm.toml conversion \
		--corner ss_cold,ff_hot -j 2 --out build/conversion-corners

# The 32-cycle conversion at the crossed process corners, each at both ends of temperature and supply
conversion-crossed: deps cosim layout
	CONVERSION_FINE_CYCLES=32 $(SIGNOFF) sim benches/crossed_corners.toml conversion \
		--corner sf_cold,sf_hot,fs_cold,fs_hot -j 4 --out build/conversion-crossed

flow:
	bash flow/run.sh

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	@set -e; for config in $(CONFIGS); do echo "== $$config"; $(SIGNOFF) run $$config; done

test: pytest signoff

clean:
	rm -rf build
