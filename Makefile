PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pemwake.toml
BENCHES := transfer step wakeup linearity noise power powerdown startup startup_late \
	segments headroom loop hold mux_ron
JOBS ?= $(shell nproc)

.PHONY: all logic layout tables array stimuli typical unit test clean

all: logic layout typical

logic: build/pemwake_logic.spice

build/pemwake_logic.spice: rtl/pemwake_logic.sv scripts/synth_logic.tcl scripts/netlist_spice.py
	mkdir -p build
	TMPDIR=/tmp yosys -q -c scripts/synth_logic.tcl
	$(PYTHON) scripts/netlist_spice.py build/pemwake_logic.json -o $@

layout: build/pemwake_array.gds

build/pemwake_array.gds: layout/pemwake_array.py
	$(PYTHON) layout/pemwake_array.py --out $@

doc/pemwake_array.png: build/pemwake_array.gds layout/render_png.py
	$(PYTHON_EXE) layout/render_png.py --gds $< --out $@

tables:
	$(PYTHON) sizing/make_tables.py --out build/tables
	$(PYTHON) sizing/make_delays.py --out build/tables

array:
	$(PYTHON) circuit/make_array.py

stimuli:
	$(PYTHON) benches/stimuli.py

# one run of every bench at the typical corner, nominal devices, JOBS at a time
typical: logic layout
	@printf '%s\n' $(BENCHES) | xargs -P $(JOBS) -I{} sh -c '\
		start=$$(date +%s); \
		line=$$($(SIGNOFF) sim $(CONFIG) {} --corner tt --samples 0 | grep -E "^{} tt") \
			|| { echo "{} tt: no figures"; exit 1; }; \
		echo "$$line ($$(( $$(date +%s) - start )) s)"'

unit:
	$(PYTHON) -m pytest -q tests

test: logic layout unit
	$(SIGNOFF) run signoff/pemwake_array.toml
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build spec
