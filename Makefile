PYTHON ?= python3
DESIGN ?= trig
OUT := out/$(DESIGN)
CHREL := $(PYTHON) -m chrel

export OMP_NUM_THREADS := 1

.PHONY: all netlist layout signoff test check clean

all: signoff

netlist:
	$(CHREL) netlist designs/$(DESIGN).toml -o $(OUT)

layout: netlist
	$(CHREL) layout $(OUT)

signoff: layout
	signoff run signoff/$(DESIGN).toml

test:
	$(PYTHON) -m pytest -q

check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build out
