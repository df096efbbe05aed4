PYTHON ?= python3
DESIGN ?= trig
OUT := out/$(DESIGN)
CHREL := $(PYTHON) -m chrel
INSTALLED := build/install.stamp

export OMP_NUM_THREADS := 1

.PHONY: all install tables netlist layout benches signoff wiring size proof test check clean

all: signoff

# INSTALL
install: $(INSTALLED)

$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@mkdir -p $(@D)
	@touch $@

# DEVICE TABLES
TABLES := build/tables/tables.stamp

tables: $(TABLES)

$(TABLES): $(INSTALLED) chrel/tables.py chrel/mismatch.py specs/trigger.toml
	$(CHREL) tables
	@touch $@

# BUILD
netlist: $(INSTALLED)
	$(CHREL) netlist designs/$(DESIGN).toml -o $(OUT)

layout: netlist $(INSTALLED)
	$(CHREL) layout $(OUT)

benches: $(INSTALLED)
	$(CHREL) benches $(OUT)

# The fault build lines call chrel as well.
signoff: layout benches $(INSTALLED)
	signoff run signoff/$(DESIGN).toml

# Extracted wiring against the design's allowance, with the total cross-checked against the report.
wiring: signoff
	$(CHREL) wiring $(OUT) build/signoff/$(DESIGN)/netlists/$(DESIGN).spice --report build/signoff/$(DESIGN)/report.json

# PREDICTION
# The models' table of the design, then the same figures held against the extraction of the sign-off run.
size: $(INSTALLED) $(TABLES)
	$(CHREL) size specs/trigger.toml --topology ct3 --design designs/$(DESIGN).toml

proof: size wiring
	$(CHREL) proof $(OUT) build/signoff/$(DESIGN)

# TEST
# The cross-checks of the tables against single-device runs are listed by name.
test: $(INSTALLED) $(TABLES)
	$(PYTHON) -m pytest -q --ignore=tests/test_tables_kit.py
	$(PYTHON) -m pytest -v -rP tests/test_tables_kit.py

check: test wiring proof
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build out
