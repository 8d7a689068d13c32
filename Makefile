# Shivga build
PYTHON ?= python3
WORKERS ?= $(shell nproc)
BUILD := build

.PHONY: all tables views check test signoff clean

all: views

tables: $(BUILD)/gmid/.done

$(BUILD)/gmid/.done:
	$(PYTHON) -m shivga.cli tables --out $(BUILD)/gmid --workers $(WORKERS)
	touch $@

views: tables
	$(PYTHON) -m shivga.cli build --build $(BUILD)

test: views
	$(PYTHON) -m pytest -q -rs tests

signoff: views
	signoff run signoff/opamp.toml

check: test signoff

clean:
	rm -rf $(BUILD)
