# Shivga build
PYTHON ?= python3
WORKERS ?= $(shell nproc)
BUILD := build
LOTA_CROSSING = signoff run -j $(WORKERS) signoff/lota_crossing.toml

.PHONY: all tables views check test signoff crossing crossing-lota startup-study gallery clean

all: views

tables: $(BUILD)/gmid/.done

$(BUILD)/gmid/.done:
	$(PYTHON) -m shivga.cli tables --out $(BUILD)/gmid --workers $(WORKERS)
	touch $@

views: tables
	@echo "make: views start at $$(date +%s)"
	$(PYTHON) -m shivga.cli build --build $(BUILD)
	$(PYTHON) benches/gen/tra.py $(BUILD)/reports/lota.json

test: views
	@echo "make: test starts at $$(date +%s)"
	$(PYTHON) -m pytest -q -s -rs tests

signoff: views
	@echo "make: signoff starts at $$(date +%s)"
	signoff run signoff/opamp.toml
	@echo "make: signoff ends at $$(date +%s)"

# Corner crossing, kept out of check and CI. The LOTA's run fails while the
# LOTA has no layout, so the op-amp block's run goes first, and the target
# fails if either run does.
crossing: views
	@echo "make: crossing starts at $$(date +%s)"
	status=0; \
	signoff run -j $(WORKERS) signoff/opamp_crossing.toml || status=1; \
	echo "make: LOTA crossing starts at $$(date +%s)"; \
	$(LOTA_CROSSING) || status=1; \
	echo "make: crossing ends at $$(date +%s)"; \
	exit $$status

# LOTA and forward path on the schematic, at the corners and the crossing
crossing-lota: views
	@echo "make: LOTA crossing starts at $$(date +%s)"
	$(LOTA_CROSSING)
	@echo "make: LOTA crossing ends at $$(date +%s)"

# Start-up of the op-amp block and the LOTA cell over corners, crossing and
# mismatch, kept out of check and CI
startup-study: views
	@echo "make: startup study starts at $$(date +%s)"
	signoff run -j $(WORKERS) signoff/startup_study.toml
	@echo "make: startup study ends at $$(date +%s)"

# Primitives that no block uses yet, for signoff run signoff/primitives.toml --only drc,lvs
gallery:
	$(PYTHON) -m shivga.layout.gallery --out $(BUILD)/gallery

check: test signoff

clean:
	rm -rf $(BUILD)
