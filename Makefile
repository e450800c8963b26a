# Odis-Requant

PYTHON ?= python3
VENV := build/venv
CORNER ?= tt

.PHONY: all loop loop-full bench control-full model-extras test unit signoff pending venv clean

all: loop

# Loop bench at one corner
loop: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/pll_bench.py loop --corner $(CORNER)

# Whole transistor loop through the settling time, hours a corner
loop-full: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/pll_bench.py loop_full --corner $(CORNER)

# One bench at one corner through signoff
BENCH ?= loop
bench: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/pll.toml $(BENCH) --corner $(CORNER)

# Control bench at full length, about 10 CPU minutes
control-full: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/control_bench.py --full --dir build/control_full

# Model bench with the ten mismatch samples, the tri-state table and the searched loops
model-extras: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/bench_model.py --corner $(CORNER) --samples --tristate --attempts --dir build/model-extras/$(CORNER)

# What CI runs
test: unit signoff pending

unit: venv
	$(VENV)/bin/python -m pytest -v tests

signoff: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/pll.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

clean:
	rm -rf build
