# glosar build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONVERTER_RUN := build/signoff/glosar.sim.converter/spec/converter
ENDPOINT_CORNERS := tt ff_hot
comma := ,
space := $(subst ,, )

.PHONY: all cells converter endpoints plots test pytest signoff-run clean layout layout-plot

all: cells build/glosar_sar_cosim.vvp synth converter

include mk/logic.mk

# Generated DAC netlist, checked against its generator
cells: cells/glosar_cdac.spice
	@mkdir -p build/cells
	$(PYTHON) scripts/gen_cdac.py build/cells/glosar_cdac.spice
	cmp build/cells/glosar_cdac.spice cells/glosar_cdac.spice

# Transistor converter on its eight levels at tt
# signoff sim exits 1 while model_agreement has no model to read, so the codes are read from the run itself.
converter: build/glosar_sar_cosim.vvp
	-$(SIGNOFF) sim signoff/glosar.toml converter --corner tt
	$(PYTHON) -m glosar.converter_figures $(CONVERTER_RUN)/tt/run.log

# End points at +-1.19 V, recorded whatever they show
endpoints: build/glosar_sar_cosim.vvp
	@mkdir -p runs
	-$(SIGNOFF) sim signoff/glosar.toml converter --corner $(subst $(space),$(comma),$(ENDPOINT_CORNERS))
	$(PYTHON) -m glosar.endpoints $(CONVERTER_RUN) $(ENDPOINT_CORNERS) > runs/endpoints.txt
	@cat runs/endpoints.txt

# Transfer plot from the converter runs of the last signoff run
plots:
	$(PYTHON) scripts/plot_converter.py build/signoff/glosar/spec/converter doc/converter.png

test: cells build/glosar_sar_cosim.vvp synth pytest signoff-run
	@echo "== signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff-run:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build

# Comparator core layout and its picture
PYTHON_EXE ?= $(PYTHON)

layout:
	$(PYTHON_EXE) scripts/draw_comparator.py build/gds/glosar_comparator.gds

layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/gds/glosar_comparator.gds doc/comparator_layout.png
