SERWELL := signoff/serwell.toml
CORE := signoff/sw_core.toml
SERWELL_DIFF := signoff/serwell_diff.toml
CORE_DIFF := signoff/sw_core_diff.toml
DRIVER := signoff/sw_driver.toml
BIAS := signoff/sw_bias.toml
BENCHES := device sparam_tx sparam_rx sparam_iso p1db body_float idd switching decode p1db_hold model sparam_modes
# the pair's; its decode is the same driver's, run in serwell_diff's sign-off
BENCHES_DIFF := dsparam_tx dsparam_rx dsparam_iso dbalance didd dswitching dp1db dbody_float dmodel dsparam_modes
LAYOUT := build/layout
GDS := $(LAYOUT)/sw_core.gds
GDS_DIFF := $(LAYOUT)/sw_core_diff.gds
GDS_DRIVER := $(LAYOUT)/sw_driver.gds
GDS_BIAS := $(LAYOUT)/sw_bias.gds
WELLS := build/models/serwell_wells.spice
EXTRACTED := $(LAYOUT)/sw_core_extracted.spice
EXTRACTED_DIFF := $(LAYOUT)/sw_core_diff_extracted.spice
PYTHON_EXE ?= python3
CORNERS := tt ss_cold ss_hot ff_hot ff_hot_hv
comma := ,
space := $(subst ,, )
CORNER_LIST := $(subst $(space),$(comma),$(CORNERS))
RECORDS := build/records

.PHONY: all tt tt-runs test test-model test-scripts setup layout core core_diff driver bias plot hold hold-converged p1db-converged records \
	records-model records-transistors sparams loss-budget datasheet setup-datasheet clean $(BENCHES) $(BENCHES_DIFF)

# P1dB printed by the last whole runs at tt and ss_hot, for the constant-power checks in CI and make hold
HOLD_TT ?= 22.39
HOLD_SS_HOT ?= 20.24
DHOLD_TT ?= 25.18
DHOLD_SS_HOT ?= 22.94
# make test runs the holds for 1 us, to keep their decks working; make hold runs them settled
HOLD_SMOKE_US ?= 1

all: tt

# Every bench at tt side by side, as many at once as the machine has cores, the longest first; the
# tables are printed afterwards in the usual order.
LONGEST := dbody_float dp1db body_float p1db p1db_hold switching dswitching

tt:
	@$(MAKE) --no-print-directory -j $(CORES) --output-sync=target tt-runs
	@for b in $(BENCHES); do echo "== $$b (tt)"; cat build/signoff/serwell.sim.$$b/spec/table.md 2>/dev/null || echo "no table"; done
	@echo "== core (tt)"; cat build/signoff/sw_core.sim.core/spec/table.md 2>/dev/null || echo "no table"
	@for b in $(BENCHES_DIFF); do echo "== $$b (tt)"; cat build/signoff/serwell_diff.sim.$$b/spec/table.md 2>/dev/null || echo "no table"; done
	@echo "== core_diff (tt)"; cat build/signoff/sw_core_diff.sim.core_diff/spec/table.md 2>/dev/null || echo "no table"
	@echo "== driver_edge (tt)"; cat build/signoff/sw_driver.sim.driver_edge/spec/table.md 2>/dev/null || echo "no table"
	@echo "== ladder (tt)"; cat build/signoff/sw_bias.sim.ladder/spec/table.md 2>/dev/null || echo "no table"

tt-runs: $(LONGEST) $(filter-out $(LONGEST),$(BENCHES) $(BENCHES_DIFF)) core core_diff driver bias

# PREREQUISITES
setup:
	@python3 -c "import skrf, gdstk, numpy" 2>/dev/null || python3 -m pip install -q "scikit-rf>=1.0" gdstk numpy

$(WELLS): scripts/well_diodes.py
	python3 scripts/well_diodes.py $@

$(GDS) $(LAYOUT)/sw_core_wells.spice $(LAYOUT)/sw_core_strips.json &: layout/sw_core.py | setup
	python3 layout/sw_core.py

$(GDS_DIFF) $(LAYOUT)/sw_core_diff_wells.spice $(LAYOUT)/sw_core_diff_strips.json &: layout/sw_core_diff.py layout/sw_core.py | setup
	python3 layout/sw_core_diff.py

$(GDS_DRIVER): layout/sw_driver.py layout/sw_core.py | setup
	python3 layout/sw_driver.py

$(GDS_BIAS): layout/sw_bias.py layout/sw_core.py | setup
	python3 layout/sw_bias.py

# The signed-off netlists are remade from Magic's whenever the GDS changes.
$(EXTRACTED): $(GDS) $(LAYOUT)/sw_core_strips.json layout/extract.py $(wildcard cells/sw_*.spice) $(CORE)
	python3 layout/extract.py

$(EXTRACTED_DIFF): $(GDS_DIFF) $(LAYOUT)/sw_core_diff_strips.json layout/extract.py $(wildcard cells/sw_*.spice) $(CORE_DIFF)
	python3 layout/extract.py sw_core_diff

layout: $(WELLS) $(GDS) $(EXTRACTED) $(GDS_DIFF) $(EXTRACTED_DIFF) $(GDS_DRIVER) $(GDS_BIAS)

# ONE BENCH AT TT
$(BENCHES): layout
	signoff sim $(SERWELL) $@ --corner tt --samples 0

core: layout
	signoff sim $(CORE) core --corner tt

$(BENCHES_DIFF): layout
	signoff sim $(SERWELL_DIFF) $@ --corner tt --samples 0

core_diff: layout
	signoff sim $(CORE_DIFF) core_diff --corner tt

driver: layout
	signoff sim $(DRIVER) driver_edge --corner tt --samples 0

bias: layout
	signoff sim $(BIAS) ladder --corner tt --samples 0

# SIGN-OFF
# device, p1db_hold and dp1db_hold have no row, so they run here to keep them from breaking unseen.
# No more ngspice runs at once than the machine has cores: the two whole-switch configurations run
# side by side on half the cores each, into their own logs, each followed by its hold (one core) on
# the same half. On one core every step runs alone.
CORES ?= $(shell nproc)
HALF := $(shell echo $$(( $(CORES) > 1 ? $(CORES) / 2 : 1 )))

test: layout
	@mkdir -p build; status=0; \
	signoff sim $(SERWELL) device --corner tt --samples 0 || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	signoff run $(CORE) -j $(CORES) || status=1; \
	signoff run $(CORE_DIFF) -j $(CORES) || status=1; \
	signoff run $(DRIVER) -j $(CORES) || status=1; \
	signoff run $(BIAS) -j $(CORES) || status=1; \
	one() { s=0; signoff run $(SERWELL) -j $(HALF) > build/serwell.log 2>&1 || s=1; \
	  signoff sim $(SERWELL) p1db_hold --corner tt --samples 0 --at pin=$(HOLD_TT) --at hold_us=$(HOLD_SMOKE_US) > build/p1db_hold.log 2>&1 || s=1; \
	  return $$s; }; \
	two() { s=0; signoff run $(SERWELL_DIFF) -j $(HALF) > build/serwell_diff.log 2>&1 || s=1; \
	  signoff sim $(SERWELL_DIFF) dp1db_hold --corner tt --samples 0 --at pin=$(DHOLD_TT) --at hold_us=$(HOLD_SMOKE_US) > build/dp1db_hold.log 2>&1 || s=1; \
	  return $$s; }; \
	if [ $(CORES) -gt 1 ]; then \
	  one & first=$$!; two & second=$$!; \
	  wait $$first || status=1; wait $$second || status=1; \
	else \
	  one || status=1; two || status=1; \
	fi; \
	echo "== signoff run $(SERWELL)"; cat build/serwell.log; \
	echo "== signoff run $(SERWELL_DIFF)"; cat build/serwell_diff.log; \
	echo "== p1db_hold (tt)"; tail -n 3 build/p1db_hold.log; \
	echo "== dp1db_hold (tt)"; tail -n 3 build/dp1db_hold.log; \
	exit $$status

test-model: setup
	python3 -m unittest tests.test_model

test-scripts: setup-datasheet
	python3 -m unittest tests.test_records tests.test_datasheet tests.test_dsparam tests.test_loss_budget tests.test_stress \
		tests.test_shares

# RECORDS OUTSIDE CI
records: records-model records-transistors

sparams: layout
	signoff sim $(SERWELL) sparam_modes --corner $(CORNER_LIST) --samples 0 -j 3
	signoff sim $(SERWELL_DIFF) dsparam_modes --corner $(CORNER_LIST) --samples 0 -j 3

# About 23 CPU-minutes a corner
records-transistors: layout
	signoff sim $(SERWELL) compress_curve --corner tt,ss_hot --samples 0 -j 2

records-model: layout
	signoff sim $(SERWELL) model --corner $(CORNER_LIST) -j 3 --out $(RECORDS)/model
	python3 model/serwell_model.py sweep records/model_sweep.csv \
		$(foreach c,$(CORNERS),$(RECORDS)/model/spec/model/$(c)/model_params.json)

# Each path's loss at ss_hot term by term, from the model bench's network, checked against the
# transistors and, with one element made ideal, against the core bench; about 90 s
LOSS := build/loss-budget
loss-budget: layout
	signoff sim $(SERWELL) model --corner ss_hot --out $(LOSS)/model
	signoff sim $(CORE) core --corner ss_hot --out $(LOSS)/core
	python3 scripts/loss_budget.py variants $(EXTRACTED) $(LOSS)/variants
	for v in ts_no_strips dc_short; do \
	  signoff sim $(CORE) core --corner ss_hot -D extracted=$(LOSS)/variants/$$v.spice --out $(LOSS)/core_$$v || exit 1; \
	done
	python3 scripts/loss_budget.py table --model $(LOSS)/model/spec/model/ss_hot \
		--strips $(LAYOUT)/sw_core_strips.json --extracted $(EXTRACTED) --work $(LOSS)/feed \
		--core $(LOSS)/core/spec/core/ss_hot --ts-no-strips $(LOSS)/core_ts_no_strips/spec/core/ss_hot \
		--dc-short $(LOSS)/core_dc_short/spec/core/ss_hot --out doc/loss_budget.md

hold: layout
	signoff sim $(SERWELL) p1db_hold --corner tt --samples 0 --at pin=$(HOLD_TT)
	signoff sim $(SERWELL) p1db_hold --corner ss_hot --samples 0 --at pin=$(HOLD_SS_HOT)
	signoff sim $(SERWELL_DIFF) dp1db_hold --corner tt --samples 0 --at pin=$(DHOLD_TT)
	signoff sim $(SERWELL_DIFF) dp1db_hold --corner ss_hot --samples 0 --at pin=$(DHOLD_SS_HOT)

# The constant-power check at reltol 1e-4, every corner, at the P1dB that the last whole runs printed;
# ten runs, as many at once as the machine has cores, 8 (a half) to 25 minutes (the pair) each.
hold-converged: layout
	@mkdir -p $(RECORDS)/hold; \
	for run in serwell:$(SERWELL):p1db_hold serwell_diff:$(SERWELL_DIFF):dp1db_hold; do \
	  name=$${run%%:*}; rest=$${run#*:}; config=$${rest%%:*}; bench=$${rest#*:}; \
	  for c in $(CORNERS); do \
	    p=$$(awk -F, -v c=$$c '$$1 == "p1db_stretch" && $$2 == c {printf "%.2f", $$3}' build/signoff/$$name/spec/values.csv); \
	    [ -n "$$p" ] || { echo "no P1dB at $$c in build/signoff/$$name/spec/values.csv" >&2; exit 1; }; \
	    echo "$$config $$bench $$c $$p $(RECORDS)/hold/$$name.$$c"; \
	  done; \
	done > $(RECORDS)/hold/runs.txt; \
	status=0; xargs -P $(CORES) -L 1 sh -c 'signoff sim "$$0" "$$1" --corner "$$2" --samples 0 \
	  --at pin="$$3" --at tol=1e-4 --out "$$4" > "$$4.log" 2>&1' < $(RECORDS)/hold/runs.txt || status=1; \
	grep -H "drop_db\|pin_dbm\|gain_change_db" $(RECORDS)/hold/*.log; exit $$status

# P1dB of sweeps at reltol 1e-4, tt and ss_hot, switch and pair, which the datasheet quotes beside
# the sign-off's
p1db-converged: layout
	signoff sim $(SERWELL) p1db --corner tt,ss_hot --samples 0 --at tol=1e-4 -j 2 --out $(RECORDS)/converged/serwell
	signoff sim $(SERWELL_DIFF) dp1db --corner tt,ss_hot --samples 0 --at tol=1e-4 -j 2 --out $(RECORDS)/converged/serwell_diff

# DATASHEET
# Last whole run, or a saved one
DATASHEET_RUN ?= build/signoff/serwell
DATASHEET_CORE ?= build/signoff/sw_core
DATASHEET_DIFF_RUN ?= build/signoff/serwell_diff
DATASHEET_DIFF_CORE ?= build/signoff/sw_core_diff
DATASHEET_DRIVER ?= build/signoff/sw_driver
DATASHEET_BIAS ?= build/signoff/sw_bias

setup-datasheet: setup
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib

datasheet: setup-datasheet
	python3 scripts/datasheet.py --signoff $(DATASHEET_RUN) --core $(DATASHEET_CORE) \
		--diff-signoff $(DATASHEET_DIFF_RUN) --diff-core $(DATASHEET_DIFF_CORE) \
		--driver $(DATASHEET_DRIVER) --bias $(DATASHEET_BIAS)

plot: $(GDS) $(GDS_DIFF) $(GDS_DRIVER) $(GDS_BIAS)
	$(PYTHON_EXE) layout/plot.py $(GDS) doc/sw_core_layout.png 1200 760
	$(PYTHON_EXE) layout/plot.py $(GDS_DIFF) doc/sw_core_diff_layout.png 1600 510
	$(PYTHON_EXE) layout/plot.py $(GDS_DRIVER) doc/sw_driver_layout.png 1200 230
	$(PYTHON_EXE) layout/plot.py $(GDS_BIAS) doc/sw_bias_layout.png 700 340
	$(PYTHON_EXE) layout/plot.py $(GDS) doc/switch_device.png 900 640 208.5 33.0 225.0 44.8

clean:
	rm -rf build
