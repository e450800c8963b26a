# Odis-Requant

PYTHON ?= python3
VENV := build/venv
CORNER ?= tt

.PHONY: all loop loop-full bench control-full model-extras layout layout-png test unit signoff pending venv clean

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

# Drawn blocks, each from its Magic script into build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

# Blocks whose extraction is simulated with its parallel units merged
MERGED := chargepump

layout: $(LAYOUTS:%=build/layout/%.gds) $(MERGED:%=build/layout/%_pex.spice)

# Magic prints every generated cell, so its output goes to a log beside the GDS
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
	    || { tail -n 40 build/layout/$*.log; exit 1; }
	test -s $@ || { tail -n 40 build/layout/$*.log; echo "layout: $< wrote no $@"; exit 1; }
	@echo "layout: $@ from $< (log in build/layout/$*.log)"

# Extract through signoff's own match, then write each array of units as one device
# The configuration names the merged file as the cell's extraction, so signoff extract
# would judge the old file, or none, against the schematic. A copy without that key
# gives Magic's own extraction.
build/layout/%_pex.spice: build/layout/%.gds layout/merge_parallel.py
	sed '/^extracted *=/d' signoff/$*.toml > build/layout/$*_magic.toml
	signoff extract build/layout/$*_magic.toml $*
	python3 layout/merge_parallel.py build/extracted/$*.spice $@

# Pictures and areas of the drawn blocks
layout-png: layout
	for cell in $(LAYOUTS); do $(PYTHON_EXE) layout/png.py build/layout/$$cell.gds $$cell doc/layout_$$cell.png || exit 1; done

# What CI runs
test: unit layout signoff pending

unit: venv
	$(VENV)/bin/python -m pytest -v tests

# Every configuration runs, and any that fails fails the target
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

signoff: venv
	status=0; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || status=1; \
	done; exit $$status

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
