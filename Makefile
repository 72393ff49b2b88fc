# ----------------------------------------------------------------------------
# Makefile    build, main run and tests of davgate
# ----------------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
SIGNOFF ?= signoff
BLOCKS  := $(wildcard spice/*.spice)

export TMPDIR  := /tmp
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

# Bench scripts run as python3 under signoff, so the environment goes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build venv tables ctrl gates cosim probes layout main test pytest signoff-all crossings records plots noise clean

all: main

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build: venv tables ctrl gates cosim probes layout

venv: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy pytest gdstk
	touch $@

tables: build/tables/delay_inverter.csv

build/tables/delay_inverter.csv: scripts/gmid_tables.py | venv
	$(PYTHON) scripts/gmid_tables.py --out build/tables

RTL := rtl/loop_ctrl.sv rtl/trim_sar.sv rtl/davgate_ctrl.sv

ctrl: build/spice/loop_ctrl.spice build/spice/davgate_ctrl.spice

build/ctrl/loop_ctrl.json build/ctrl/davgate_ctrl.json &: $(RTL) scripts/synth_ctrl.tcl
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.yosys.log -c scripts/synth_ctrl.tcl

build/spice/%.spice: build/ctrl/%.json scripts/yosys_to_spice.py | venv
	$(PYTHON) scripts/yosys_to_spice.py --top $* --json $< --output $@

# XSPICE gates, for the event-driven view of davgate_ctrl
gates: build/spice/davgate_ctrl_gates.spice

build/ctrl/davgate_ctrl_gates.json: $(RTL) scripts/synth_gates.tcl
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth_gates.yosys.log -c scripts/synth_gates.tcl

build/spice/davgate_ctrl_gates.spice: build/ctrl/davgate_ctrl_gates.json scripts/xspice_view.py | venv
	$(PYTHON) scripts/xspice_view.py --json $< --output $@

# The RTL in Icarus, for the d_cosim view of davgate_ctrl
cosim: build/ctrl/davgate_ctrl_cosim.vvp

build/ctrl/davgate_ctrl_cosim.vvp: benches/ctrl_cosim.sv $(RTL)
	mkdir -p build/ctrl
	iverilog -g2012 -o $@ benches/ctrl_cosim.sv $(RTL)

layout: build/gds/cmp_core.gds

build/gds/cmp_core.gds: layout/cmp_core.py spice/cmp_core.spice | venv
	mkdir -p build/gds
	$(PYTHON) layout/cmp_core.py --schematic spice/cmp_core.spice --output $@

probes: build/hv/davgate_probes.json

build/hv/davgate_probes.json: scripts/hv_probes.py $(BLOCKS) build/spice/davgate_ctrl.spice | venv
	$(PYTHON) scripts/hv_probes.py --cell davgate --instance xdut \
	  --ports "vdd3 vdd 0 clk en gain0 gain1 gain2 trim0 trim1 trim2 trim3 trim4 trim5 test tp tn dout bias a1 a2 sar_go sar_done sar_code0 sar_code1 sar_code2 sar_code3 sar_code4 sar_code5" \
	  --save build/hv/davgate_probes.spice --thin-save build/hv/davgate_thin.spice --extracted cmp_core \
	  --json $@ $(BLOCKS) build/spice/davgate_ctrl.spice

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

# Both configurations run at once. The comparator core's takes two cores
# for its DRC, LVS, extraction and trim_dac, the macro's the rest. signoff
# gives each of the macro's three planted faults an equal share of its jobs,
# so with eight ovp_divider_skip ran its 63 ovp_trip runs two at a time for
# over 19 minutes after the benches; twelve jobs give each fault four, and the
# benches, all single-threaded, share the eight cores as twelve processes.
signoff-all:
	@mkdir -p build/ci; \
	$(SIGNOFF) run signoff/cmp_core.toml -j 2 > build/ci/cmp_core.log 2>&1 & core=$$!; \
	$(SIGNOFF) run signoff/davgate.toml -j 12 > build/ci/davgate.log 2>&1 & macro=$$!; \
	status=0; wait $$core || status=1; wait $$macro || status=1; \
	for config in cmp_core davgate; do \
	  echo "== signoff run signoff/$$config.toml"; cat build/ci/$$config.log; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Crossings, outside CI
# ----------------------------------------------------------------------------

# crossings/ is not under signoff/, so signoff-all never reads it.
CROSSING_BENCHES := bias_start bias_loop trim_dac ovp_trip pump_unit pump_stress pump_start
CROSSING_CORNERS := ss_hot,ff_cold,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high
CROSSING_JOBS    ?= 3

crossings:
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) \
	  --corner $(CROSSING_CORNERS) --samples 0 -j $(CROSSING_JOBS) \
	  --out build/signoff/crossings

# ----------------------------------------------------------------------------
# Model records and datasheet plots, outside CI
# ----------------------------------------------------------------------------

RECORDS      := build/records
RECORD_JOBS  := 2
PLOT_VENV    := $(VENV)/matplotlib
TRIM_LOG     := $(RECORDS)/trim_dac/spec/trim_dac/tt/run.log

# The transistor start-up curve is the bench model_start of
# records/records.toml, outside CI because it runs about 17 minutes.
START_CSV    := $(RECORDS)/start_circuit/spec/model_start/tt/circuit_cycles.csv
START_RUN    := signoff sim records/records.toml model_start --corner tt, $(START_CSV)

records: build
	$(SIGNOFF) sim signoff/davgate.toml model_codes --corner tt --at temp=-20,25,85 -j $(RECORD_JOBS) --out $(RECORDS)/codes
	$(SIGNOFF) sim signoff/davgate.toml model_codes --corner tt,ss_cold,ff_hot -j $(RECORD_JOBS) --out $(RECORDS)/corners
	$(PYTHON) scripts/model_records.py --temperatures $(RECORDS)/codes --corners $(RECORDS)/corners \
	  --out $(RECORDS) --doc doc/records.md --jobs $(RECORD_JOBS)

$(PLOT_VENV): $(VENV)/installed
	$(VENV)/bin/pip install -q --disable-pip-version-check matplotlib
	touch $@

$(TRIM_LOG): | build
	$(SIGNOFF) sim signoff/davgate.toml trim_dac --corner tt --out $(RECORDS)/trim_dac

$(START_CSV): | build
	$(SIGNOFF) sim records/records.toml model_start --corner tt --out $(RECORDS)/start_circuit

plots: $(PLOT_VENV) $(TRIM_LOG) $(START_CSV)
	$(PYTHON) scripts/plot_datasheet.py gain-codes $(RECORDS)/gain_codes.csv --out doc/gain_codes.png \
	  --run "make records, model_codes at tt and -20, 25, 85 C, $(RECORDS)/gain_codes.csv"
	$(PYTHON) scripts/plot_datasheet.py start $(RECORDS)/start_traces/tt_code6.csv $(START_CSV) \
	  --out doc/start_bias.png --run "model: make records, $(RECORDS)/start_traces/tt_code6.csv; transistors: $(START_RUN)"
	$(PYTHON) scripts/plot_datasheet.py trim $(TRIM_LOG) --out doc/trim_transfer.png \
	  --run "signoff sim signoff/davgate.toml trim_dac --corner tt, $(TRIM_LOG)"

# ----------------------------------------------------------------------------
# Comparator noise estimate, outside CI
# ----------------------------------------------------------------------------

# No configuration holds this deck, so its tt header is written here with
# the kit's includes that signoff puts at the top of every tt run.
NOISE        := build/noise
KIT_MODELS   := $(PDK_ROOT)/sky130A/libs.tech/combined

noise:
	mkdir -p $(NOISE)
	{ echo "* run at tt, 1.8 V, 25 C"; \
	  echo ".param MC_MM_SWITCH=0"; echo ".param MC_PR_SWITCH=0"; \
	  echo ".param corner_factor=1"; echo ".param process_mc_factor=1"; echo ".param mismatch_factor=1"; \
	  for file in continuous/parameters_fet_tt continuous/parameters_res_nom continuous/parameters_cap_nom \
	    continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
	    continuous/models_resistors continuous/models_capacitors corners/tt corners/tt/specialized_cells \
	    rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin; do \
	    echo ".include $(KIT_MODELS)/$$file.spice"; done; \
	  echo ".temp 25"; echo ".param vdd=1.8"; echo ".param vdd_pump=3.3"; } > $(NOISE)/header.spice
	cd $(NOISE) && timeout 900 ngspice -b ../../benches/cmp_noise.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	@grep -E '^(preamp_gain|band_hz|noise_|output_noise|input_|preamp_corner)' $(NOISE)/run.log
	@grep -q '^noise_bad_points = 0$$' $(NOISE)/run.log || { echo 'cmp_noise: a noise density is not positive and finite'; exit 1; }

clean:
	rm -rf build
