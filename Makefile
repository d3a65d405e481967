CELLS := ckgen_1 rzv_div2_1 tspc_dff_1 tspc_div2_1
PYTHON ?= .venv/bin/python
CONFIG := signoff/dividers.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
TEMPLATE := $(CELLS:%=build/template/%.json)
CONNECTIVITY := $(CELLS:%=build/connectivity/%.json)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
DECKS := metalgridcheck/template.py metalgridcheck/report.py metalgridcheck/kit.py
CONNECTIVITY_DECK := metalgridcheck/connectivity.py metalgridcheck/switch.py metalgridcheck/report.py metalgridcheck/kit.py
CHAR := $(filter-out char/confirm.py char/lef.py,$(wildcard char/*.py)) metalgridcheck/corners.py signoff/dividers.limits.toml

.PHONY: all venv layout lef extract lib confirm-lib char-bench views template connectivity kit-scan block block-report datasheets area signoff pytest test pending clean
.DELETE_ON_ERROR:

all: signoff

KPEX_VERSION := 0.6.12
KPEX_DONE := build/kpex/.klayout-pex-$(KPEX_VERSION)

venv: .venv/.done $(KPEX_DONE)

.venv/.done: pyproject.toml
	python3.11 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

# klayout-pex installs on Python 3.12 only, so it has an environment of its own that the decks run as a command
$(KPEX_DONE):
	rm -rf build/kpex
	PYENV_VERSION=3.12.1 python3.12 -m venv build/kpex
	build/kpex/bin/pip install --quiet --upgrade pip
	build/kpex/bin/pip install --quiet klayout-pex==$(KPEX_VERSION)
	touch $@

layout: $(GDS)

# one generator for each circuit family
LAYOUT := cells/layout/canvas.py metalgridcheck/kit.py

build/gds/tspc_%.gds: cells/tspc_%.cdl cells/layout/tspc.py $(LAYOUT) | venv
	$(PYTHON) -m cells.layout.tspc tspc_$* $@

build/gds/rzv_%.gds: cells/rzv_%.cdl cells/layout/razavi.py $(LAYOUT) | venv
	$(PYTHON) -m cells.layout.razavi rzv_$* $@

build/gds/ckgen_%.gds: cells/ckgen_%.cdl cells/layout/ckgen.py $(LAYOUT) | venv
	$(PYTHON) -m cells.layout.ckgen ckgen_$* $@

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds char/lef.py | venv
	@mkdir -p $(dir $@)
	$(PYTHON) -m char.lef --gds $< --cell $* --cdl cells/$*.cdl --out $@

# the RC netlists that signoff's checks simulate, and so the characteriser too
extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	signoff extract $(CONFIG) $*

# Liberty at both corners and the Verilog models, from one characterisation run
lib: build/lib/.done

build/lib/.done: $(EXTRACTED) $(CELLS:%=lef/%.lef) $(CHAR) | venv
	$(PYTHON) -m char.characterise --extracted build/extracted --lef lef --lib build/lib --verilog build/verilog --work build/char
	touch $@

# a second simulation of the Liberty figures that signoff does not simulate again
confirm-lib: lib
	$(PYTHON) -m char.confirm --lib build/lib --verilog build/verilog --extracted build/extracted --work build/confirm-lib

# the characterisation benchmark: wall time and ngspice processes, in a folder of its own
char-bench: $(EXTRACTED) | venv
	rm -rf build/char-bench
	$(PYTHON) -m char.characterise --extracted build/extracted --lef lef --lib build/char-bench/lib \
		--verilog build/char-bench/verilog --work build/char-bench/work

# template deck on every built cell; a failed rule stops the build
template: $(TEMPLATE)

build/template/%.json: build/gds/%.gds $(DECKS) | venv
	$(PYTHON) -m metalgridcheck template $< --cell $* --out $(dir $@)

# connectivity deck on every built cell, with the schematic's net names; a finding stops the build
connectivity: $(CONNECTIVITY)

build/connectivity/%.json: build/gds/%.gds cells/%.cdl cells/intent.toml $(CONNECTIVITY_DECK) | venv
	$(PYTHON) -m metalgridcheck connectivity $< --cell $* --schematic cells/$*.cdl --intent cells/intent.toml \
		--out $(dir $@)

# decks over sg13g2_stdcell, timed beside the kit's DRC
kit-scan: venv
	$(PYTHON) -m metalgridcheck kit-scan --out doc/kit_scan.md --work build/kit_scan

# the routed block, placed and routed by OpenROAD-flow-scripts in a fresh build/block
block: build/block/6_final.odb

build/block/6_final.odb: $(wildcard block/*.v block/*.sdc block/*.tcl block/*.mk) build/lib/.done $(LEF) $(GDS)
	@test -f "$(FLOW_HOME)/Makefile" || { echo "make: FLOW_HOME holds no OpenROAD-flow-scripts Makefile" >&2; exit 1; }
	rm -rf build/block
	mkdir -p build/block
	start=$$(date +%s); \
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath block/config.mk) \
		WORK_HOME=$(abspath build/block) RESULTS_DIR=$(abspath build/block) > build/block/flow.log 2>&1 \
		|| { tail -n 40 build/block/flow.log; exit 1; }; \
	echo $$(( $$(date +%s) - start )) > build/block/flow_seconds
	@sed -n '/^Log  *Elapsed/,$$p' build/block/flow.log | tail -n 25

# the block's figures, after signoff has judged it
block-report: venv
	$(PYTHON) -m metalgridcheck block-report --work build/block --signoff build/signoff/dividers/report.json --out doc/block.md

# one page a cell, from the committed Liberty and LEF and the figures of the last signoff run
datasheets: venv
	$(PYTHON) -m char.datasheet --out doc/datasheets

# each cell's area and devices beside the reference's, from the committed LEF and schematics
area: venv
	$(PYTHON) -m metalgridcheck area $(CELLS:%=lef/%.lef) --out doc/area.md

# copy the rebuilt abstracts, Liberty and models over the committed ones
views: lef lib
	cp $(LEF) lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

signoff: layout lef template connectivity lib block
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending

pytest: venv
	$(PYTHON) -m pytest -q

test: pytest layout lef template connectivity lib confirm-lib block
	signoff run $(CONFIG); status=$$?; \
	$(PYTHON) -m metalgridcheck block-report --work build/block --signoff build/signoff/dividers/report.json \
		--out build/block/block.md --compare doc/block.md || status=1; \
	$(PYTHON) -m char.datasheet --out build/datasheets --compare doc/datasheets || status=1; \
	$(PYTHON) -m metalgridcheck area $(CELLS:%=lef/%.lef) --out build/area.md --compare doc/area.md || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
