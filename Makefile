# ARO-PUF macro

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/aro_puf.toml
ARRAY_CONFIG = signoff/aro_array.toml
PERIPHERY_CONFIG = signoff/aro_periphery.toml
CORE_CONFIG = signoff/aro_core.toml
LOGIC = logic/aro_counter.sv logic/aro_seq.sv logic/aro_seq_cosim.sv

.PHONY: all requirements logic layout layout-plot results signoff test pytest tables plots datasheet flips crossings resistance core-wires clean

all: results

# Python packages that the project imports, installed once when any is missing
requirements: build/requirements.stamp

build/requirements.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# sequencer images for d_cosim, one per window length
logic: build/logic/aro_seq_w4 build/logic/aro_seq_w5

build/logic/aro_seq_w%: $(LOGIC)
	@mkdir -p build/logic
	iverilog -g2012 -s aro_seq_cosim -Paro_seq_cosim.WINDOW_LOG2=$* -o $@ $(LOGIC)

# drawn array and periphery, and the core assembled from them with its LEF, built and never committed
BLOCKS = aro_array aro_mux aro_buffer aro_ctrl
layout: $(BLOCKS:%=build/layout/%.gds) build/layout/aro_core.gds build/layout/aro_core.lef

build/layout/%.gds: layout/%.py layout/aro_array.py | requirements
	$(PYTHON) layout/$*.py --out $@

build/layout/aro_core.gds: layout/aro_core.py layout/aro_array.py $(BLOCKS:%=build/layout/%.gds) | requirements
	$(PYTHON) layout/aro_core.py --blocks build/layout --out $@

build/layout/aro_core.lef: build/layout/aro_core.gds layout/write_lef.py
	$(PYTHON) layout/write_lef.py aro_core $< $@ --inputs EN PAIR0 PAIR1 PAIR2 --outputs CLK_A CLK_B

# typical-corner results in one parallel run, idle current at its own corner, one table
TYPICAL_BENCHES = powerdown wakeup mismatch active offset swap system response model logic flow
PERIPHERY_BENCHES = periphery_aro_mux periphery_aro_buffer periphery_aro_ctrl
JOBS ?= $(shell nproc)

results: requirements logic layout
	$(SIGNOFF) sim $(CONFIG) $(TYPICAL_BENCHES) --corner tt -j $(JOBS) --out build/results/typical
	$(SIGNOFF) sim $(CONFIG) idle --corner ff_hot --out build/results/idle
	$(SIGNOFF) sim $(PERIPHERY_CONFIG) $(PERIPHERY_BENCHES) --corner tt -j $(JOBS) --out build/results/periphery
	$(PYTHON) tools/results_table.py build/results/typical/spec/table.md build/results/idle/spec/table.md \
	  build/results/periphery/spec/table.md

# whole sign-off, every corner and sample
signoff: logic layout
	$(SIGNOFF) run $(ARRAY_CONFIG)
	$(SIGNOFF) run $(PERIPHERY_CONFIG)
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(CONFIG)

pytest: requirements logic
	$(PYTHON) -m pytest -v tests

# the CI entry point
test: pytest layout
	@echo "--- open items (signoff/pending)"
	@cat signoff/pending
	$(SIGNOFF) run $(ARRAY_CONFIG)
	$(SIGNOFF) run $(PERIPHERY_CONFIG)
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(CONFIG)

# response flips on transistors at tt process, outside CI
FLIPS_SAMPLES ?= 60
FLIPS_SEED ?= 11
flips:
	$(PYTHON) tools/flips.py --samples $(FLIPS_SAMPLES) --seed $(FLIPS_SEED) --out build/flips

# corners crossed with the passives' own corners, outside CI
crossings: logic
	$(SIGNOFF) sim studies/crossings.toml wakeup powerdown idle mismatch $(PERIPHERY_BENCHES) --out build/crossings

# timing, supply drop and offset with the array's wire resistance, outside CI
RC_CONFIG = studies/aro_puf_rc.toml
resistance: logic layout
	$(SIGNOFF) sim $(RC_CONFIG) supply_drop offset --corner tt --out build/resistance/tt
	$(SIGNOFF) sim $(RC_CONFIG) wakeup powerdown --corner tt,ss_cold,ff_cold --out build/resistance/timing

# wire capacitance between the core's blocks, the core's extraction against its leaves'
core-wires: layout
	$(SIGNOFF) extract $(CORE_CONFIG) aro_core
	$(SIGNOFF) extract $(CONFIG) $(BLOCKS)
	$(PYTHON) tools/wire_table.py build/extracted/aro_core.spice build/extracted

tables:
	$(PYTHON) sizing/make_tables.py

# picture of the drawn array, with klayout's Python module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout-plot: doc/aro_array.png doc/aro_periphery.png doc/aro_core.png

doc/aro_array.png: build/layout/aro_array.gds layout/plot_array.py
	$(LAYOUT_PYTHON) layout/plot_array.py $< $@

doc/aro_periphery.png: build/layout/aro_buffer.gds build/layout/aro_mux.gds build/layout/aro_ctrl.gds layout/plot_periphery.py
	$(LAYOUT_PYTHON) layout/plot_periphery.py $(filter %.gds,$^) $@

doc/aro_core.png: build/layout/aro_core.gds layout/plot_array.py
	$(LAYOUT_PYTHON) layout/plot_array.py $< $@ --width 1200

# datasheet plots and datasheet from a whole sign-off run
SPEC ?= build/signoff/aro_puf/spec
RUN_NAME ?= signoff run signoff/aro_puf.toml
plots: requirements
	$(PYTHON) tools/plot_wakeup.py $(SPEC)/wakeup/tt/wakeup.dat doc/wakeup_tt.png \
	  "Pair 6 at tt, extracted core ($(RUN_NAME))"
	$(PYTHON) tools/plot_model.py $(SPEC)/model/tt doc/model_frequency_tt.png doc/model_flips_tt.png \
	  doc/model_margin.png "$(RUN_NAME)"

datasheet:
	$(PYTHON) tools/make_datasheet.py $(SPEC) "$(RUN_NAME)" > doc/datasheet.md

clean:
	rm -rf build
