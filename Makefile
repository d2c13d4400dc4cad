# sharebal: the two commands are `make` (the main job) and `make test` (as CI runs it).
PYTHON ?= python3
# Cases that `make build` turns into build/gds/*.gds and build/spice/*.spice.
CASES := blocks/sensor/ptat_core.py blocks/sensor/comparator.py blocks/sensor/sensor_caps.py \
	blocks/sensor/sharing_network.py tests/cases/primitive_defaults.py
# Cells with a device budget (sharebal.checks.devices), counted after `signoff run signoff/sensor.toml`.
DEVICE_CELLS := ptat_core comparator sharing_network
# Every configuration of a landed part; a missing one fails the tests (design review R-10).
CONFIGS := signoff/sensor.toml signoff/primitives.toml
# Time a stage: prints its minutes, keeps its exit status.
TIMED = t0=$$(date +%s); $(1); rc=$$?; \
	awk -v s=$$(( $$(date +%s) - t0 )) 'BEGIN { printf "stage $(2): %.1f min\n", s / 60 }'; exit $$rc

.PHONY: all install build signoff test pytest signoff-all pending bench-speed bench-speed-devices pictures clean

all: install build signoff

install:
	@$(call TIMED,$(PYTHON) -m pip install -q -e ".[test]",install)

build:
	@$(call TIMED,$(PYTHON) -m sharebal.build $(CASES),build)

signoff: signoff-all

test: install pytest build check-rings check-offset signoff-all check-devices pending

pytest:
	@$(call TIMED,$(PYTHON) -m pytest -q,pytest)

signoff-all: build
	@for c in $(CONFIGS); do [ -f "$$c" ] || { echo "missing configuration $$c"; exit 1; }; done
	@for c in $(CONFIGS); do \
		t0=$$(date +%s); signoff run $$c; rc=$$?; \
		awk -v s=$$(( $$(date +%s) - t0 )) -v c=$$c 'BEGIN { printf "stage signoff %s: %.1f min\n", c, s / 60 }'; \
		[ $$rc -eq 0 ] || { echo "signoff run $$c exited $$rc"; exit $$rc; }; \
	done

pending:
	@echo "open items (signoff/pending):"; grep -vE '^[[:space:]]*(#|$$)' signoff/pending || true

bench-speed:
	$(PYTHON) blocks/sensor/benches/speed/run.py

# What an idle device of each kind adds to a conversion (comparator none, 3 runs of each deck).
bench-speed-devices:
	$(PYTHON) blocks/sensor/benches/speed/run.py --device-cost

# The project's ring check (design review R-6) on the built ptat_core.
.PHONY: check-rings
check-rings: build
	$(PYTHON) -m sharebal.checks.rings build/gds/ptat_core.gds

# The extracted devices of each budgeted cell (signoff's netlists of signoff/sensor.toml) against the
# plan's budget; a missing netlist fails.
.PHONY: check-devices
check-devices:
	$(PYTHON) -m sharebal.checks.devices $(foreach c,$(DEVICE_CELLS),build/signoff/sensor/netlists/$(c).spice)

# The comparator's residual offset with threshold shifts of 15 mV planted in each stage's input
# devices, both signs, on the schematic (the extracted devices have no names to plant on).
.PHONY: check-offset
check-offset: build
	$(PYTHON) blocks/sensor/benches/comparator/planted.py

# Characterisation of ptat_core over temperature and corners, and its start-up: writes
# docs/characterisation/ptat_core.{csv,md} and ptat_core_{tt,ss,ff}.png (generated files, committed).
.PHONY: characterise-core
characterise-core:
	$(PYTHON) blocks/sensor/benches/characterise_core.py

# The tt vBE table of the kit's pnp_05v5 W3p40L3p40 for sharebal.sizing (one ngspice run, -40 to 125 C
# in 5 K steps): writes sharebal/data/vbe_pnp_05v5_tt.csv (a generated file, committed).
.PHONY: vbe-table
vbe-table:
	$(PYTHON) blocks/sensor/benches/vbe_table/make_table.py

# The capacitor-set study of the sizing code (sensor paper, Section III): docs/study/ (generated, committed).
.PHONY: study
study:
	$(PYTHON) blocks/sensor/benches/studies/capacitor_sets.py

# Pictures of each primitive's default for docs/primitives/ (generated files, committed).
PICTURES := bjt_array cap_array mirror bias
pictures:
	@$(PYTHON) -m sharebal.build tests/cases/primitive_defaults.py
	@for p in $(PICTURES); do $(PYTHON) -m sharebal.views.picture build/gds/$$p.gds docs/primitives/$$p.png || exit 1; done

clean:
	rm -rf build
