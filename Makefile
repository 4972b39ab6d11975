# ketlev

SIGNOFF ?= signoff
CONFIG := signoff/ketlev.toml
JOBS ?= $(shell nproc)
PYTHON ?= python3

WHOLE_DRIVER := dc_load tone_50mw tone_400mw supply_loss
BENCHES := $(WHOLE_DRIVER) tc_search startup ota_loop pvcm_loop logic flow

.PHONY: all rtl typ corners mc test pytest signoff core thd flow datasheet clean

all: rtl

# Build the search logic for cosimulation
rtl: build/rtl/tc_search.vvp

build/rtl/tc_search.vvp: rtl/tc_search.sv bench/cosim/tc_search_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s tc_search_cosim bench/cosim/tc_search_cosim.sv rtl/tc_search.sv

# Run the whole-driver benches at the typical corner
typ: rtl
	$(SIGNOFF) sim $(CONFIG) $(WHOLE_DRIVER) --corner tt -j $(JOBS) --out build/typ

# Run every bench at every corner its rows name
corners: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) -j $(JOBS) --out build/corners

# Run the mismatch samples
mc: rtl
	$(SIGNOFF) sim $(CONFIG) tc_search --samples 30 -j $(JOBS) --out build/mc

# Run the measurement tests, then the whole sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# Take the search logic through the stock OpenROAD flow
flow:
	bash flow/run.sh

# Parts not built yet
core thd datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
