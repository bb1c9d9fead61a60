PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pemwake.toml
BENCHES := transfer step wakeup linearity noise power powerdown startup startup_late first_sleep \
	segments headroom loop hold mux_ron mux_stress mux_dwell bias_hold burst_hold model testmode \
	wakeup_drift wakeup_supply wakeup_long held_error timer line
CROSSINGS := ss_cold_low,ss_hot_low,ff_hot_lowv_low,ff_hot_lowv_high,ff_cold_high,sf,fs
CROSSINGS_FF := ff_hot_lowv_low,ff_hot_lowv_high,ff_cold_high
# a whole-macro deck takes about 1.6 GB, so no more benches run at once than free memory holds
MEMORY_JOBS := $(shell awk '/^MemAvailable:/ {n = int($$2 / 1600000); print (n > 0 ? n : 1)}' /proc/meminfo)
JOBS ?= $(shell cores=$$(nproc); echo $$(( cores < $(MEMORY_JOBS) ? cores : $(MEMORY_JOBS) )))
RUN ?= build/signoff/pemwake/spec
RUN_NAME ?= last signoff run in $(RUN)

.PHONY: all logic layout tables array stimuli typical unit test crossings flow sequencer datasheet clean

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

# both configurations run even when the first fails
test: logic layout unit
	status=0; \
	$(SIGNOFF) run signoff/pemwake_array.toml || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

# each block's shortest benches once at the crossing corners, outside CI; doc/crossings.rst records them
crossings: logic layout
	-$(SIGNOFF) sim crossings/pemwake_crossings.toml loop headroom wakeup_mismatch transfer hold mux_ron mux_stress poweron \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/blocks | tee build/crossings_blocks.log
	-$(SIGNOFF) sim crossings/pemwake_crossings.toml powerdown \
		--corner $(CROSSINGS_FF) --samples 0 -j $(JOBS) --out build/crossings/powerdown | tee build/crossings_powerdown.log

# the logic through the stock OpenROAD flow at the slow and fast corners, into build/flow
flow:
	$(PYTHON) scripts/flow_logic.py

# the sequencer bench and the reset test in Icarus
sequencer: logic
	$(PYTHON) benches/sequencer.py
	$(PYTHON) benches/reset.py

# the datasheet's plots and table of characteristics from one signoff run's folder, and the
# held-error plot from a run of its own bench, which no row of the signoff run needs; the
# layout plot is rendered again whenever the array that the layout script draws has changed
datasheet: doc/pemwake_array.png
	$(PYTHON) scripts/datasheet_plots.py $(RUN) --out doc
	$(SIGNOFF) sim $(CONFIG) held_error --corner tt,ss_hot --samples 0 --out build/held_error
	$(PYTHON) scripts/datasheet_plots.py build/held_error/spec --out doc --only held_error
	$(PYTHON) scripts/datasheet_table.py $(RUN)/values.csv --run "$(RUN_NAME)" -o doc/datasheet_figures.rst

clean:
	rm -rf build spec
