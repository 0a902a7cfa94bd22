# ==============================================================================
# Makefile  Decimator library, tests and transistor conversions
# ==============================================================================
RTL     := rtl/gibis_sequencer.sv rtl/gibis_decimator.sv rtl/gibis_cosim.sv
BUILD   := build
COSIM   := $(BUILD)/gibis_decimator.so
WORK    := $(BUILD)/cosim
PYTHON  ?= python3
VIN     ?= 0.4
CORNER  ?= tt

.PHONY: all test convert overrange clean

all: $(COSIM)

# vlnggen names its output after a *.v argument and, given only *.sv sources,
# writes .so and _obj_dir into the working folder. It runs in a folder of its
# own, which is emptied first because a stale inputs.h stops it.
$(COSIM): $(RTL)
	rm -rf $(WORK)
	mkdir -p $(WORK)
	cd $(WORK) && ngspice vlnggen -- --top-module gibis_cosim --build-jobs 2 \
	    $(addprefix $(CURDIR)/,$(RTL))
	mv $(WORK)/.so $@

test: $(COSIM)
	$(PYTHON) -m pytest -q tests

# one conversion of gibis_adc on transistors; the code is printed last
convert: $(COSIM)
	signoff sim benches/convert.toml convert --corner $(CORNER) --at vin=$(VIN)
	$(PYTHON) scripts/conversions.py "$$(ls -td build/signoff/convert.sim.convert/spec/convert/$(CORNER)_vin_*/ | head -n 1)conversions.txt"

# the input beyond the overload edge of a one-bit second-order loop
overrange: $(COSIM)
	$(MAKE) convert VIN=0.95 CORNER=tt

clean:
	rm -rf $(WORK) $(COSIM)
