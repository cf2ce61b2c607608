# Serwell: make runs every bench at the typical corner and prints the results; make test is the
# project's sign-off (signoff run), then the pending list. signoff is a tool the project needs:
# only its last line SIGNOFF PASS is signed off.
CONFIG := signoff/serwell.toml
BENCHES := device sparam_tx sparam_rx p1db body_float idd switching decode
SIM := build/signoff/serwell.sim

.PHONY: all tt test clean models $(BENCHES)

WELLS := build/models/serwell_wells.spice

all: tt

tt: $(BENCHES)
	@for b in $(BENCHES); do echo "== $$b (tt)"; cat $(SIM).$$b/spec/table.md 2>/dev/null || echo "no table"; done

# One bench at tt, no mismatch samples; idd runs its row's supply and temperature points.
$(BENCHES): models
	signoff sim $(CONFIG) $@ --corner tt --samples 0

test: models
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

models: $(WELLS)

# The kit's well diodes with rs = 0, written from the kit at run time (generated, not committed).
$(WELLS): scripts/well_diodes.py
	python3 scripts/well_diodes.py $@

clean:
	rm -rf build
