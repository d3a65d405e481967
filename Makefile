CELLS := tspc_dff_1 tspc_div2_1
PYTHON ?= .venv/bin/python
CONFIG := signoff/dividers.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all venv layout lef views signoff pytest test pending clean
.DELETE_ON_ERROR:

all: signoff

venv: .venv/.done

.venv/.done: pyproject.toml
	python3.11 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

layout: $(GDS)

build/gds/%.gds: cells/%.cdl cells/layout/tspc.py cells/layout/canvas.py metalgridcheck/kit.py | venv
	$(PYTHON) -m cells.layout.tspc $* $@

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds char/lef.py | venv
	@mkdir -p $(dir $@)
	$(PYTHON) -m char.lef --gds $< --cell $* --cdl cells/$*.cdl --out $@

# copy the rebuilt abstracts over the committed ones
views: lef
	cp $(LEF) lef/

signoff: layout lef
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending

pytest: venv
	$(PYTHON) -m pytest -q

test: pytest layout lef
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
