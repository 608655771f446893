# ARO-PUF macro

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/aro_puf.toml
ARRAY_CONFIG = signoff/aro_array.toml
LOGIC = logic/aro_counter.sv logic/aro_seq.sv logic/aro_seq_cosim.sv

.PHONY: all logic layout layout-plot results signoff test pytest tables plots flips crossings clean

all: results

# sequencer images for d_cosim, one per window length
logic: build/logic/aro_seq_w4 build/logic/aro_seq_w5

build/logic/aro_seq_w%: $(LOGIC)
	@mkdir -p build/logic
	iverilog -g2012 -s aro_seq_cosim -Paro_seq_cosim.WINDOW_LOG2=$* -o $@ $(LOGIC)

# drawn ring array, built and never committed
layout: build/layout/aro_array.gds

build/layout/aro_array.gds: layout/aro_array.py
	$(PYTHON) layout/aro_array.py --out $@

# typical-corner results, and idle current at its own corner
TYPICAL_BENCHES = powerdown wakeup mismatch active offset swap system response

results: logic layout
	for bench in $(TYPICAL_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done
	$(SIGNOFF) sim $(CONFIG) idle --corner ff_hot

# whole sign-off, every corner and sample
signoff: logic layout
	$(SIGNOFF) run $(ARRAY_CONFIG)
	$(SIGNOFF) run $(CONFIG)

pytest: logic
	$(PYTHON) -m pytest -v tests

# the CI entry point
test: pytest layout
	@echo "--- open items (signoff/pending)"
	@cat signoff/pending
	$(SIGNOFF) run $(ARRAY_CONFIG)
	$(SIGNOFF) run $(CONFIG)

# response flips on transistors at tt process, outside CI
FLIPS_SAMPLES ?= 60
FLIPS_SEED ?= 11
flips:
	$(PYTHON) tools/flips.py --samples $(FLIPS_SAMPLES) --seed $(FLIPS_SEED) --out build/flips

# corners crossed with the passives' own corners, outside CI
crossings: logic
	$(SIGNOFF) sim benches/crossings.toml wakeup powerdown mismatch --out build/crossings

tables:
	$(PYTHON) sizing/make_tables.py

# picture of the drawn array, with klayout's Python module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout-plot: doc/aro_array.png

doc/aro_array.png: build/layout/aro_array.gds layout/plot_array.py
	$(LAYOUT_PYTHON) layout/plot_array.py $< $@

# datasheet plot from the typical-corner wakeup run
plots:
	$(PYTHON) tools/plot_wakeup.py build/signoff/aro_puf/spec/wakeup/tt/wakeup.dat doc/wakeup_tt.png \
	  "Two enables of pair 6 with 10 ns low between, tt, extracted array (wakeup bench, CI run)"

clean:
	rm -rf build
