# ----------------------------------------------------------------------------
# Makefile    build, main run and tests of davgate
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS  := $(wildcard spice/*.spice)

export TMPDIR  := /tmp
export PDK_ROOT ?= /opt/pdk

.PHONY: all build tables ctrl probes layout main test pytest signoff-all crossings clean

all: main

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build: tables ctrl probes layout

tables: build/tables/delay_inverter.csv

build/tables/delay_inverter.csv: scripts/gmid_tables.py
	$(PYTHON) scripts/gmid_tables.py --out build/tables

RTL := rtl/loop_ctrl.sv rtl/trim_sar.sv rtl/davgate_ctrl.sv

ctrl: build/spice/loop_ctrl.spice build/spice/davgate_ctrl.spice

build/ctrl/loop_ctrl.json build/ctrl/davgate_ctrl.json &: $(RTL) scripts/synth_ctrl.tcl
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.yosys.log -c scripts/synth_ctrl.tcl

build/spice/%.spice: build/ctrl/%.json scripts/yosys_to_spice.py
	$(PYTHON) scripts/yosys_to_spice.py --top $* --json $< --output $@

layout: build/gds/cmp_core.gds

build/gds/cmp_core.gds: layout/cmp_core.py spice/cmp_core.spice
	mkdir -p build/gds
	$(PYTHON) layout/cmp_core.py --schematic spice/cmp_core.spice --output $@

probes: build/hv/davgate_probes.json

build/hv/davgate_probes.json: scripts/hv_probes.py $(BLOCKS) build/spice/loop_ctrl.spice
	$(PYTHON) scripts/hv_probes.py --cell davgate --instance xdut \
	  --ports "vdd3 vdd 0 clk en gain0 gain1 gain2 trim0 trim1 trim2 trim3 trim4 trim5 test tp tn dout bias a1 a2" \
	  --save build/hv/davgate_probes.spice --thin-save build/hv/davgate_thin.spice --extracted cmp_core \
	  --json $@ $(BLOCKS) build/spice/loop_ctrl.spice

# ----------------------------------------------------------------------------
# Main run: the whole circuit at M = 40, typical corner
# ----------------------------------------------------------------------------

main: build probes
	$(SIGNOFF) sim signoff/davgate.toml loop_m40 --corner tt

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test:
	@t0=$$(date +%s); $(MAKE) --no-print-directory build || exit 1; \
	t1=$$(date +%s); $(MAKE) --no-print-directory pytest || exit 1; \
	t2=$$(date +%s); status=0; $(MAKE) --no-print-directory signoff-all || status=1; \
	t3=$$(date +%s); echo "== signoff/pending"; cat signoff/pending; \
	echo "== wall time: build $$((t1 - t0)) s, pytest $$((t2 - t1)) s, signoff $$((t3 - t2)) s"; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff-all:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Crossings, outside CI
# ----------------------------------------------------------------------------

# crossings/ is not under signoff/, so signoff-all never reads it.
CROSSING_BENCHES := bias_start bias_loop trim_dac ovp_trip pump_unit
CROSSING_CORNERS := ss_hot,ff_cold,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high
CROSSING_JOBS    ?= 3

crossings:
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) \
	  --corner $(CROSSING_CORNERS) --samples 0 -j $(CROSSING_JOBS) \
	  --out build/signoff/crossings

clean:
	rm -rf build
