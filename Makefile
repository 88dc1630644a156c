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

.PHONY: all cells converter endpoints crossings long decision-sweep energy-split trim-drift plots test pytest signoff-run clean layout layout-plot

all: cells build/glosar_sar_cosim.vvp synth routed converter

include mk/logic.mk

# Generated DAC and trim netlists, checked against their generators
cells: cells/glosar_cdac.spice cells/glosar_trimdac.spice
	@mkdir -p build/cells
	$(PYTHON) scripts/gen_cdac.py build/cells/glosar_cdac.spice
	cmp build/cells/glosar_cdac.spice cells/glosar_cdac.spice
	$(PYTHON) scripts/gen_trimdac.py build/cells/glosar_trimdac.spice
	cmp build/cells/glosar_trimdac.spice cells/glosar_trimdac.spice

# Transistor converter on its eight levels and two end points at tt, then the model on the same levels
# signoff sim prints figures only, so the codes of each level are printed from the bench's own log, whatever the run showed.
converter: build/glosar_sar_cosim.vvp layout
	$(SIGNOFF) sim signoff/glosar.toml converter --corner tt; status=$$?; \
	  echo "== codes of each level at tt, from $(CONVERTER_RUN)/tt/command.log"; \
	  sed -n '/^level (V)/,/^model_difference_lsb/p' $(CONVERTER_RUN)/tt/command.log | grep . || status=1; \
	  exit $$status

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
sampler_dac_inputs := cells/glosar_bootswitch.spice cells/glosar_cdac.spice cells/glosar_trimdac.spice benches/sampler_startup.sp benches/dac.sp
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

# Record one signoff sim run whatever it shows: $(1) record, $(2) command, $(3) output folder, $(4) inputs, $(5) heading,
# $(6) logs to append in full, because signoff sim's own line cuts a long list of figures short
define record_run
	@mkdir -p $(dir $(1))
	@echo "$(notdir $(basename $(1))): $(2)"
	@{ echo "$(5)"; \
	  echo "Figures, rows and tables are signoff sim's own output."; \
	  echo; \
	  echo "ran $$(date -u '+%Y-%m-%d %H:%M UTC') from commit $$(git rev-parse --short HEAD)"; \
	  git status --porcelain -- $(4) | sed 's/^/changed: /'; \
	  echo "\$$ $(2)"; \
	  $(2) 2>&1; \
	  echo "signoff sim exit status $$?"; \
	  cat $(3)/spec/table.md 2>/dev/null || echo "no spec/table.md written"; \
	  for log in $(6); do echo; echo "== $$log"; cat $$log 2>/dev/null || echo "no $$log written"; done; } > $(1).part
	@mv $(1).part $(1)
endef

# Long model records at tt, recorded whatever they show
LONG_OUT := build/long
LONG_COMMAND := $(SIGNOFF) sim signoff/glosar.toml model --corner tt --at long=1 -j 1 --out $(LONG_OUT)
LONG_INPUTS := glosar rtl benches/model_run.sv benches/frame_clocks.sv benches/side_gain.sp benches/comparator_offset.sp benches/comparator_speed.sp \
  benches/comparator_noise.sp benches/sampler_startup.sp benches/dac_weights.sp cells scripts/draw_comparator.py \
  signoff/glosar.toml signoff/glosar.limits.toml

long: build/glosar_sar_cosim.vvp layout
	$(call record_run,runs/long.txt,$(LONG_COMMAND),$(LONG_OUT),$(LONG_INPUTS),Long model records$(comma) run by make long outside CI: the real-number model at tt with its parameters from block runs on the extracted comparator and the schematic sampler and DAC. A 2^18-point tone at bin 5243 (near 10 kHz) and a 2^18-point sine that overdrives both ends follow the 4096-point tone and the ramp.,$(LONG_OUT)/spec/model/*/command.log)
	@grep -E '^ *(sndr|sfdr|dnl_lsb|inl_lsb|missing_codes)\w* *=|exit status' runs/long.txt || true
	@echo "long: wrote runs/long.txt"

# Decision time of the extracted comparator against its input step, recorded whatever it shows
# At 10 uV the step is below the comparator's systematic offset of about 50 uV, so the positive step decides the wrong way,
# both measures of that run find nothing and signoff sim exits 1. The record keeps it.
DECISION_OUT := build/decision_sweep
DECISION_CORNERS := tt,ss_cold
DECISION_STEPS := 10u,30u,100u,300u,1m,3m,10m,30m,100m
DECISION_CORES := 2
DECISION_COMMAND := $(SIGNOFF) sim signoff/glosar.toml comparator_speed --corner $(DECISION_CORNERS) \
  --at dvcm=0 --at vstep=$(DECISION_STEPS) -j $(DECISION_CORES) --out $(DECISION_OUT)
DECISION_INPUTS := cells/glosar_comparator.spice benches/comparator_speed.sp scripts/draw_comparator.py \
  signoff/glosar.toml signoff/glosar.limits.toml

decision-sweep: layout
	$(call record_run,runs/decision_sweep.txt,$(DECISION_COMMAND),$(DECISION_OUT),$(DECISION_INPUTS),Decision time of the extracted comparator against its input step$(comma) run by make decision-sweep outside CI: comparator_speed at dvcm 0$(comma) t_pos for +vstep and t_neg for -vstep. Rows are judged at each step$(comma) though their limits hold at 1 mV.)
	@grep -E '^comparator_speed|exit status' runs/decision_sweep.txt || true
	@echo "decision-sweep: wrote runs/decision_sweep.txt"

# Energy of the extracted comparator by block and by net at tt, dvcm +0.1, recorded whatever it shows
# The record fails the target unless the split ran and its blocks added up to the deck's own energy.
ENERGY_SPLIT_OUT := build/energy_split/run
ENERGY_SPLIT_COMMAND := $(SIGNOFF) sim signoff/glosar.toml comparator_speed --corner tt --at dvcm=0.1 --out $(ENERGY_SPLIT_OUT)
ENERGY_SPLIT_SCRIPT := $(PYTHON) -m glosar.energy_split $(ENERGY_SPLIT_OUT) --work build/energy_split/metered
ENERGY_SPLIT_INPUTS := cells/glosar_comparator.spice benches/comparator_speed.sp scripts/draw_comparator.py \
  glosar/energy_split.py signoff/glosar.toml signoff/glosar.limits.toml

energy-split: layout
	@mkdir -p runs
	@echo "energy_split: $(ENERGY_SPLIT_COMMAND)"
	@{ echo "Energy split of the comparator core, run by make energy-split outside CI: comparator_speed on the extracted layout at tt, dvcm +0.1, then the same deck with a 0 V meter on each block's supply"; \
	  echo "The first part is signoff sim's own output, the second the split's."; \
	  echo; \
	  echo "ran $$(date -u '+%Y-%m-%d %H:%M UTC') from commit $$(git rev-parse --short HEAD)"; \
	  git status --porcelain -- $(ENERGY_SPLIT_INPUTS) | sed 's/^/changed: /'; \
	  echo "\$$ $(ENERGY_SPLIT_COMMAND)"; \
	  $(ENERGY_SPLIT_COMMAND) 2>&1; \
	  echo "signoff sim exit status $$?"; \
	  echo; \
	  echo "\$$ $(ENERGY_SPLIT_SCRIPT)"; \
	  $(ENERGY_SPLIT_SCRIPT) 2>&1; \
	  echo "energy split exit status $$?"; } > runs/energy_split.txt.part
	@mv runs/energy_split.txt.part runs/energy_split.txt
	@cat runs/energy_split.txt
	@grep -qx "energy split exit status 0" runs/energy_split.txt || { echo "energy-split: the split failed" >&2; exit 1; }
	@echo "energy-split: wrote runs/energy_split.txt"

# Drift of the trim code found at 27 C, recorded whatever it shows
# Each run is one mismatch sample. Its deck searches the code at 27 C and bisects that code's residual at 27, -40 and 125 C,
# changing the temperature between transients. signoff sim prints only each figure's spread, so the table is read from each sample's log.
TRIM_DRIFT_CONFIG := crossings/glosar_trim_drift.toml
TRIM_DRIFT_OUT := build/trim_drift
TRIM_DRIFT_SAMPLES := 20
TRIM_DRIFT_CORES := 2
TRIM_DRIFT_COMMAND := $(SIGNOFF) sim $(TRIM_DRIFT_CONFIG) trim_drift --corner tt --samples $(TRIM_DRIFT_SAMPLES) \
  -j $(TRIM_DRIFT_CORES) --out $(TRIM_DRIFT_OUT)
TRIM_DRIFT_TABLE := $(PYTHON) -m glosar.trim_drift $(TRIM_DRIFT_OUT)/spec/trim_drift --samples $(TRIM_DRIFT_SAMPLES)
TRIM_DRIFT_INPUTS := cells/glosar_comparator.spice cells/glosar_trimdac.spice benches/trim_drift.sp scripts/draw_comparator.py \
  glosar/trim_drift.py $(TRIM_DRIFT_CONFIG) signoff/glosar.toml signoff/glosar.limits.toml

trim-drift: layout
	$(call record_run,runs/trim_drift.txt,$(TRIM_DRIFT_COMMAND),$(TRIM_DRIFT_OUT),$(TRIM_DRIFT_INPUTS),Drift of the offset trim over temperature$(comma) run by make trim-drift outside CI: for each mismatch sample of the extracted comparator at tt and 1.8 V$(comma) the code that the calibration's search finds at 27 C and that code's residual offset at 27$(comma) -40 and 125 C. The table after signoff sim's output is read from each sample's run log.)
	@{ echo; echo "\$$ $(TRIM_DRIFT_TABLE)"; $(TRIM_DRIFT_TABLE) 2>&1; echo "trim drift table exit status $$?"; } >> runs/trim_drift.txt
	@sed -n '/^ *sample  *code/,$$p' runs/trim_drift.txt
	@grep -qx "trim drift table exit status 0" runs/trim_drift.txt || { echo "trim-drift: the table failed" >&2; exit 1; }
	@echo "trim-drift: wrote runs/trim_drift.txt"

# Datasheet plots from the last runs: the whole signoff run, make long's records and the decision sweep
# PLOT_RUN and PLOT_COMMAND name another run, for example one bench at one corner with --out.
PLOT_RUN := build/signoff/glosar/spec
PLOT_COMMAND := signoff run signoff/glosar.toml
DNL_RUN := $(if $(wildcard $(LONG_OUT)/spec/model),$(LONG_OUT)/spec,$(PLOT_RUN))
DNL_COMMAND = $(if $(wildcard $(LONG_OUT)/spec/model),$$(sed -n 's/^\$$ //p' runs/long.txt),$(PLOT_COMMAND))

plots: layout-plot
	$(PYTHON) scripts/plot_converter.py $(PLOT_RUN) --command "$(PLOT_COMMAND)"
	$(PYTHON) scripts/plot_model_spectrum.py $(PLOT_RUN) --command "$(PLOT_COMMAND)"
	$(PYTHON) scripts/plot_model_dnl.py $(DNL_RUN) --command "$(DNL_COMMAND)"
	$(PYTHON) scripts/plot_decision_time.py runs/decision_sweep.txt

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
