# ketlev

SIGNOFF ?= signoff
CONFIG := signoff/ketlev.toml
JOBS ?= $(shell nproc)
PYTHON ?= python3

WHOLE_DRIVER := dc_load dc_rest tone_50mw tone_400mw driver_gate supply_loss overload
BENCHES := $(WHOLE_DRIVER) dc_idle tc_search startup carrier_wave carrier_duty shifter_chain mod_logic_filter integ2_step \
	ota_loop pvcm_dc pvcm_loop logic flow
CROSSED := ss_cold_fastrc,ff_hot_low,tt_rc_high,tt_rc_low

.PHONY: all rtl stress typ corners crossed converge mc test pytest signoff core layout thd flow datasheet clean

all: rtl

# Build the search logic for cosimulation
rtl: build/rtl/tc_search.vvp

build/rtl/tc_search.vvp: rtl/tc_search.sv bench/cosim/tc_search_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s tc_search_cosim bench/cosim/tc_search_cosim.sv rtl/tc_search.sv

# Write the gate-voltage lines of the benches that judge every g5v0d10v5 device (committed)
STRESS_DECKS := bench/tone_400mw.sp bench/blocks/bridge_package.sp
stress:
	for deck in $(STRESS_DECKS); do \
		name=$$(basename $$deck .sp); \
		$(PYTHON) tools/gate_stress.py $$deck bench/stress/$${name}_save.inc bench/stress/$${name}_check.inc --cells ip/*.spice || exit 1; \
	done

# Run the whole-driver benches at the typical corner
typ: rtl layout
	$(SIGNOFF) sim $(CONFIG) $(WHOLE_DRIVER) --corner tt -j $(JOBS) --out build/typ

# Run every bench at every corner its rows name
corners: rtl layout
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) -j $(JOBS) --out build/corners

# Run each block's shortest bench at the crossed corners, outside CI
crossed:
	$(SIGNOFF) sim bench/crossed.toml ota_ac cap_bank_ac integ1_step comparator_delay bias_op bias_startup \
		tc_replica_search tc_comparator_offset carrier_wave_crossed shifter_chain_crossed \
		mod_logic_filter_crossed gate_driver_dead_crossed integ2_step_crossed ota_loop pvcm_loop --corner $(CROSSED) -j $(JOBS) --out build/crossed

# Run each whole-driver bench at tt with a four times smaller maximum step
converge: rtl layout
	$(PYTHON) bench/converge.py -j $(JOBS)

# Run the mismatch samples
mc: rtl layout
	$(SIGNOFF) sim $(CONFIG) tc_search dc_idle -j $(JOBS) --out build/mc

# Run the measurement tests, then the whole sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	$(SIGNOFF) run signoff/core.toml -j $(JOBS)
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# Draw the first integrator and check it (Magic and KLayout DRC, netgen LVS, extraction)
layout:
	bash layout/core.sh

# Sign off the drawn integrator, then rerun its bench and the whole-driver benches on it
core: layout rtl
	$(SIGNOFF) run signoff/core.toml -j $(JOBS)
	$(SIGNOFF) sim $(CONFIG) $(WHOLE_DRIVER) tc_search --corner tt --samples 0 -j $(JOBS) --out build/core/benches

# Take the search logic through the stock OpenROAD flow
flow:
	bash flow/run.sh

# Parts not built yet
thd datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
