SERWELL := signoff/serwell.toml
CORE := signoff/sw_core.toml
BENCHES := device sparam_tx sparam_rx p1db body_float idd switching decode p1db_hold model sparam_modes
LAYOUT := build/layout
GDS := $(LAYOUT)/sw_core.gds
WELLS := build/models/serwell_wells.spice
EXTRACTED := $(LAYOUT)/sw_core_extracted.spice
PYTHON_EXE ?= python3
CORNERS := tt ss_cold ss_hot ff_hot ff_hot_hv
comma := ,
space := $(subst ,, )
CORNER_LIST := $(subst $(space),$(comma),$(CORNERS))
RECORDS := build/records

.PHONY: all tt test test-model test-scripts setup layout core plot hold records records-model \
	records-transistors sparams datasheet setup-datasheet clean $(BENCHES)

# P1dB printed by the last whole run, for the constant-power check
HOLD_TT ?= 22.48
HOLD_SS_HOT ?= 20.96

all: tt

tt: $(BENCHES) core
	@for b in $(BENCHES); do echo "== $$b (tt)"; cat build/signoff/serwell.sim.$$b/spec/table.md 2>/dev/null || echo "no table"; done
	@echo "== core (tt)"; cat build/signoff/sw_core.sim.core/spec/table.md 2>/dev/null || echo "no table"

# PREREQUISITES
setup:
	@python3 -c "import skrf, gdstk, numpy" 2>/dev/null || python3 -m pip install -q "scikit-rf>=1.0" gdstk numpy

$(WELLS): scripts/well_diodes.py
	python3 scripts/well_diodes.py $@

$(GDS) $(LAYOUT)/sw_core_wells.spice &: layout/sw_core.py | setup
	python3 layout/sw_core.py

# The signed-off netlist is remade from Magic's whenever the GDS changes.
$(EXTRACTED): $(GDS) layout/extract.py $(wildcard cells/sw_*.spice) $(CORE)
	python3 layout/extract.py

layout: $(WELLS) $(GDS) $(EXTRACTED)

# ONE BENCH AT TT
$(BENCHES): layout
	signoff sim $(SERWELL) $@ --corner tt --samples 0

core: layout
	signoff sim $(CORE) core --corner tt

# SIGN-OFF
# device and p1db_hold have no row, so they run here to keep them from breaking unseen.
test: layout
	@status=0; \
	signoff sim $(SERWELL) device --corner tt --samples 0 || status=1; \
	signoff sim $(SERWELL) p1db_hold --corner tt --samples 0 --at pin=$(HOLD_TT) > build/p1db_hold.log 2>&1 & hold=$$!; \
	echo "== signoff/pending"; cat signoff/pending; \
	signoff run $(CORE) || status=1; \
	wait $$hold || status=1; echo "== p1db_hold (tt)"; tail -n 3 build/p1db_hold.log; \
	signoff run $(SERWELL) || status=1; \
	exit $$status

test-model: setup
	python3 -m unittest tests.test_model

test-scripts: setup-datasheet
	python3 -m unittest tests.test_records tests.test_datasheet

# RECORDS OUTSIDE CI
records: records-model records-transistors

sparams: layout
	signoff sim $(SERWELL) sparam_modes --corner $(CORNER_LIST) --samples 0 -j 3

# About 23 CPU-minutes a corner
records-transistors: layout
	signoff sim $(SERWELL) compress_curve --corner tt,ss_hot --samples 0 -j 2

records-model: layout
	signoff sim $(SERWELL) model --corner $(CORNER_LIST) -j 3 --out $(RECORDS)/model
	python3 model/serwell_model.py sweep records/model_sweep.csv \
		$(foreach c,$(CORNERS),$(RECORDS)/model/spec/model/$(c)/model_params.json)

hold: layout
	signoff sim $(SERWELL) p1db_hold --corner tt --samples 0 --at pin=$(HOLD_TT)
	signoff sim $(SERWELL) p1db_hold --corner ss_hot --samples 0 --at pin=$(HOLD_SS_HOT)

# DATASHEET
# Last whole run, or a saved one
DATASHEET_RUN ?= build/signoff/serwell
DATASHEET_CORE ?= build/signoff/sw_core

setup-datasheet: setup
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib

datasheet: setup-datasheet
	python3 scripts/datasheet.py --signoff $(DATASHEET_RUN) --core $(DATASHEET_CORE)

plot: $(GDS)
	$(PYTHON_EXE) layout/plot.py

clean:
	rm -rf build
