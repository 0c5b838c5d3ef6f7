# unison-gates library build

PYTHON := .venv/bin/python
LCLAYOUT := .venv-lclayout/bin/lclayout
CELL ?=
CELLS ?=
# ug_icg_1 is not drawn yet, so its comparison runs on the schematics
KIT_COMPARE_FLAGS ?= --schematic ug_icg_1

.PHONY: all setup cells layout lclayout lclayout-study views test signoff check-stability characterise kit-compare verilog clean

all: cells characterise verilog

setup: $(PYTHON) $(LCLAYOUT)

$(PYTHON): tech/requirements.txt pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -r tech/requirements.txt
	.venv/bin/pip install -q --no-deps -e .
	touch $@

$(LCLAYOUT): tech/lclayout-requirements.txt
	python3 -m venv .venv-lclayout
	.venv-lclayout/bin/pip install -q -r tech/lclayout-requirements.txt
	touch $@

# Netlist, layout and LEF of every cell, or of the cells that CELLS names
cells: $(PYTHON)
	$(PYTHON) -m unison.flow cells $(CELLS)

layout: $(PYTHON)
	@test -n "$(CELL)" || { echo "usage: make layout CELL=ug_inv_1"; exit 2; }
	$(PYTHON) -m unison.flow layout $(CELL)

lclayout: setup
	@test -n "$(CELL)" || { echo "usage: make lclayout CELL=ug_inv_1"; exit 2; }
	$(PYTHON) -m unison.layout.lclayout $(CELL) build/views/cdl/$(CELL).cdl build/lclayout/gds

lclayout-study: setup
	$(PYTHON) -m unison.lclayout_study

# Extract the cells with logic, characterise them at the locked corners and assemble the libraries
characterise: $(PYTHON)
	@cells="$$($(PYTHON) -m unison.characterise cells)" || exit 1; \
	echo "signoff extract signoff/central.toml" $$cells; \
	signoff extract signoff/central.toml $$cells || exit 1; \
	$(PYTHON) -m unison.characterise run $$cells
	$(PYTHON) -m unison.characterise assemble

# Run the characterisation benches on ug_inv_1, ug_dlhq_1 and ug_icg_1 and their kit cells, from the extracted netlists,
# and write reports/kit_comparison.md; KIT_COMPARE_FLAGS names the cells run on their schematics. It stops when a
# cell run from its extraction has no extracted netlist.
kit-compare: $(PYTHON)
	$(PYTHON) -m unison.kit_compare $(KIT_COMPARE_FLAGS)

views: $(PYTHON)
	$(PYTHON) -m unison.flow views

# Write each logic cell's Verilog model from the typical-corner Liberty
verilog: $(PYTHON)
	$(PYTHON) -m unison.verilog

test: setup
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/central.toml

# Extract every cell with devices, then check the emitted and extracted netlists
check-stability: $(PYTHON)
	@cells="$$($(PYTHON) -m unison.stability --extractable)" || exit 1; \
	if [ -n "$$cells" ]; then echo "signoff extract signoff/central.toml" $$cells; \
	signoff extract signoff/central.toml $$cells || exit 1; fi
	$(PYTHON) -m unison.stability

clean:
	rm -rf build
