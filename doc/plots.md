# Runs outside CI and plots

Four make targets run what CI does not, and a fifth draws the pictures of the datasheet. `make long` converts long records with the real-number model at tt, `make decision-sweep` runs the extracted comparator's decision-time deck over four decades of input, `make energy-split` splits the extracted comparator's energy by block and by net, and `make trim-drift` records how far a trim code found at 27 C drifts at −40 and 125 C. Each writes one record in `runs/` with a heading, the date, the commit, every uncommitted change to its inputs, the command, and all that `signoff sim` printed, its exit status and its table. A record is written whatever the run shows, so a failure is kept as it is. `make plots` draws the five pictures in `doc/` from the last runs.

## Long model records

`make long` runs

```
signoff sim signoff/glosar.toml model --corner tt --at long=1 -j 1 --out build/long
```

which takes about 10 minutes on one core. The model bench makes its block runs (the extracted comparator and the schematic sampler and DAC), converts its 4096-point tone and its 20480-point ramp, and then, because `long` is set, a 2^18-point tone at bin 5243 (10.0 kHz) and a 2^18-point sine that overdrives both ends by 1%. `signoff sim` cuts its own line of figures short, so the record ends with the bench's whole output. The codes stay in `build/long/spec/model/tt_long_1.0/model/`.

| Figure | Record | tt (`runs/long.txt`) |
| --- | --- | --- |
| `sndr_db`, `sfdr_db` | tone, 4096 points at 248.9 kHz | 60.68 dB, 78.53 dB |
| `sndr_10khz_db`, `sfdr_10khz_db` | tone, 2^18 points at 10.0 kHz | 60.70 dB, 79.60 dB |
| `dnl_lsb`, `inl_lsb`, `missing_codes` | ramp, 20480 points | 0.26 LSB, 0.31 LSB, 0 |
| `dnl_lsb_long`, `inl_lsb_long`, `missing_codes_long` | sine histogram, 2^18 points | 0.13 LSB, 0.18 LSB, 0 |

The ramp runs 5% beyond both ends and gives each code about 19 samples, and the sine about 256 on average, so the ramp's DNL and INL carry more of the model's noise and of the counting step. Read linearity from the sine. INL is end-point in both.

## Decision time against input

`make decision-sweep` runs the comparator_speed deck on the extracted comparator at tt and ss_cold with dvcm 0:

```
signoff sim signoff/glosar.toml comparator_speed --corner tt,ss_cold --at dvcm=0 --at vstep=10u,30u,100u,300u,1m,3m,10m,30m,100m -j 2 --out build/decision_sweep
```

The deck steps the input by +vstep in its first cycle (`t_pos`, cmp rises) and by −vstep in its second (`t_neg`, cmpb rises). The 18 runs take about 7 minutes on one core. Set `DECISION_CORES` to change `-j`.

| vstep | tt, +vstep (ns) | tt, −vstep (ns) | ss_cold, +vstep (ns) | ss_cold, −vstep (ns) |
| --- | --- | --- | --- | --- |
| 10 µV | not measured | not measured | not measured | not measured |
| 30 µV | 1.52 | 1.52 | not measured | not measured |
| 100 µV | 1.48 | 1.43 | 2.14 | 2.20 |
| 300 µV | 1.42 | 1.36 | 2.06 | 2.01 |
| 1 mV | 1.35 | 1.28 | 1.96 | 1.88 |
| 3 mV | 1.29 | 1.22 | 1.85 | 1.77 |
| 10 mV | 1.22 | 1.16 | 1.71 | 1.63 |
| 30 mV | 1.14 | 1.08 | 1.58 | 1.51 |
| 100 mV | 1.00 | 0.95 | 1.38 | 1.33 |

At 10 µV at both corners, and at 30 µV at ss_cold, cmp stayed high after both steps (`cmp_after_neg` near vdd in each run log), so the negative step decided the wrong way. The comparator's systematic offset is about −15 µV at tt (`model_offset_v` is −14.6 µV in the long run, and `comparator_offset --samples 0` gives −0.015 mV), and a step below it does not overcome it. The positive step decided the right way, but its time cannot be measured in the second cycle, so both measures of each such run found nothing, `signoff sim` voids those runs, exits 1 and marks every row of its table as not measured. The rows hold at 1 mV and dvcm ±0.1, so that table is no verdict on them. At 30 µV both polarities decided the right way at tt, and at 100 µV at both corners.

From 1 mV down to 100 µV the negative decision, which works against the offset, slows by 0.15 ns at tt and 0.32 ns at ss_cold, and the positive one by 0.13 and 0.18 ns. The slowest measured decision, 2.20 ns at 100 µV and ss_cold, is far inside the 62.5 ns that the logic gives each comparison.

## Plots

`make plots` needs matplotlib, which is not part of CI or of `make test` (`pip install matplotlib`). It runs `make layout-plot` and the four scripts below. Every picture is about 600 × 400 pixels, and its caption names its source and the command of its run.

| Picture | Script | Drawn from | Source |
| --- | --- | --- | --- |
| `doc/converter.png` | `scripts/plot_converter.py` | the converter runs of the last whole run, every corner | transistor converter (schematic sampler and DAC, extracted comparator) and the model on the same levels |
| `doc/model_spectrum.png` | `scripts/plot_model_spectrum.py` | the model runs of the last whole run, the corner with the lowest SNDR | model |
| `doc/model_dnl.png` | `scripts/plot_model_dnl.py` | the long sine of `make long` if `build/long` holds it, or else the ramps of the last whole run, the corner with the largest INL | model |
| `doc/decision_time.png` | `scripts/plot_decision_time.py` | `runs/decision_sweep.txt` | extracted comparator |
| `doc/comparator_layout.png` | `scripts/plot_layout.py` | `build/gds/glosar_comparator.gds` | drawn layout |

The converter picture shows each corner's error after the least-squares fit of offset and gain at the eight levels, with the model's codes under the same fit beside it, and below it the model's code less the transistor's at all ten levels. The scripts read the whole run's folder, `build/signoff/glosar/spec`, unless you give them another with the command that made it:

```
make plots PLOT_RUN=build/sim_model/spec PLOT_COMMAND="signoff sim signoff/glosar.toml model --corner tt --out build/sim_model"
python3 scripts/plot_model_spectrum.py build/sim_model/spec --command "signoff sim ..."
```

A script refuses another folder without `--command`, and it fails on a missing or garbled record, a log whose table of levels disagrees with the ngspice log, or a tone that is not in its bin.

The pictures in `doc/` come from the CI run that the README's results come from (the converter at every corner and the spectrum at ff_hot, copied from that clone's `build/signoff/glosar/spec`), from the run of `make long` recorded in `runs/long.txt` (the linearity) and from `runs/decision_sweep.txt` (the decision time). Each caption names its run.
