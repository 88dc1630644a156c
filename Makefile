# glosar build and checks

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONVERTER_RUN := build/signoff/glosar.sim.converter/spec/converter
ENDPOINT_CORNERS := tt ff_hot
comma := ,
space := $(subst ,, )

CROSSINGS_CONFIG := crossings/glosar_crossings.toml
CROSSINGS := ss_cold_caplow ff_hot_lowv ff_cold_highv ss_hot_caphigh ss_hot_caplow
CROSSING_BLOCKS := comparator sampler_dac offset
CROSSING_SAMPLES := 6
CROSSING_CORES := 3

.PHONY: all cells converter endpoints crossings plots test pytest signoff-run clean layout layout-plot

all: cells build/glosar_sar_cosim.vvp synth routed converter

include mk/logic.mk

# Generated DAC netlist, checked against its generator
cells: cells/glosar_cdac.spice
	@mkdir -p build/cells
	$(PYTHON) scripts/gen_cdac.py build/cells/glosar_cdac.spice
	cmp build/cells/glosar_cdac.spice cells/glosar_cdac.spice

# Transistor converter on its eight levels at tt
# signoff sim exits 1 while model_agreement has no model to read, so the codes are read from the run itself.
converter: build/glosar_sar_cosim.vvp layout
	-$(SIGNOFF) sim signoff/glosar.toml converter --corner tt
	$(PYTHON) -m glosar.converter_figures $(CONVERTER_RUN)/tt/run.log

# End points at +-1.19 V, recorded whatever they show
endpoints: build/glosar_sar_cosim.vvp layout
	@mkdir -p runs
	-$(SIGNOFF) sim signoff/glosar.toml converter --corner $(subst $(space),$(comma),$(ENDPOINT_CORNERS))
	$(PYTHON) -m glosar.endpoints $(CONVERTER_RUN) $(ENDPOINT_CORNERS) > runs/endpoints.txt
	@cat runs/endpoints.txt

# Shortest bench of each block at the crossings of the ranges, recorded whatever they show
# Each block's record is rerun only when its cells, decks or configurations change.
crossings: runs/crossings.txt

comparator_benches := comparator_speed
sampler_dac_benches := sampler_startup dac
offset_benches := comparator_offset
offset_options := --samples $(CROSSING_SAMPLES)

comparator_inputs := cells/glosar_comparator.spice benches/comparator_speed.sp
sampler_dac_inputs := cells/glosar_bootswitch.spice cells/glosar_cdac.spice benches/sampler_startup.sp benches/dac.sp
offset_inputs := cells/glosar_comparator.spice benches/comparator_offset.sp

CROSSING_RECORDS := $(foreach crossing,$(CROSSINGS),$(foreach block,$(CROSSING_BLOCKS),build/crossings/$(crossing)/$(block).txt))

runs/crossings.txt: $(CROSSING_RECORDS)
	@mkdir -p runs
	{ echo "Crossings of the ranges, each block's shortest bench, run by make crossings outside CI; the comparator is extracted, the sampler and DAC are schematic"; \
	  echo "Configuration $(CROSSINGS_CONFIG); comparator_offset with $(CROSSING_SAMPLES) samples"; \
	  echo "Figures, rows and tables are signoff sim's own output. A row is judged at the crossing in place of its own corners."; \
	  echo "Each record says when it ran and from which commit; uncommitted changes to its inputs are listed."; \
	  echo; cat $^; } > $@
	@echo "crossings: wrote $@"

# Run one block at one crossing; the stem is CROSSING/BLOCK
.SECONDEXPANSION:
build/crossings/%.txt: $$($$(notdir $$*)_inputs) $(CROSSINGS_CONFIG) signoff/glosar.toml signoff/glosar.limits.toml
	@mkdir -p $(@D)
	@echo "crossings: $(notdir $*) at $(*D)"
	@{ echo "== $(notdir $*) at $(*D)"; \
	  echo "ran $$(date -u '+%Y-%m-%d %H:%M UTC') from commit $$(git rev-parse --short HEAD)"; \
	  git status --porcelain -- $^ | sed 's/^/changed: /'; \
	  sed -n '/^name = "$(*D)"/,/^params/p' signoff/glosar.toml $(CROSSINGS_CONFIG); \
	  echo "\$$ $(SIGNOFF) sim $(CROSSINGS_CONFIG) $($(notdir $*)_benches) --corner $(*D) $($(notdir $*)_options) -j $(CROSSING_CORES)"; \
	  $(SIGNOFF) sim $(CROSSINGS_CONFIG) $($(notdir $*)_benches) --corner $(*D) $($(notdir $*)_options) \
	    -j $(CROSSING_CORES) --out build/crossings/$* 2>&1; \
	  echo "signoff sim exit status $$?"; \
	  cat build/crossings/$*/spec/table.md 2>/dev/null || echo "no spec/table.md written"; \
	  echo; } > $@.part
	@mv $@.part $@

# Transfer plot from the converter runs of the last signoff run
plots:
	$(PYTHON) scripts/plot_converter.py build/signoff/glosar/spec/converter doc/converter.png

test: cells build/glosar_sar_cosim.vvp synth routed pytest signoff-run
	@echo "== signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

# Run every configuration side by side, then print each log in turn
signoff-run: layout
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config (log in build/logs/$$name.txt)"; \
	  { $(SIGNOFF) run $$config > build/logs/$$name.txt 2>&1; echo $$? > build/logs/$$name.status; } & \
	done; wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.txt; \
	  test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; exit $$status

clean:
	rm -rf build

# Comparator core layout and its picture

layout:
	$(PYTHON_EXE) scripts/draw_comparator.py build/gds/glosar_comparator.gds

layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/gds/glosar_comparator.gds doc/comparator_layout.png
