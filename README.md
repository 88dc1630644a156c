# glosar

glosar is a 10-bit, 500 kS/s differential SAR ADC on SKY130 for the telemetry channel of a power-management chip. It converts divided rail voltages and current-sense outputs over ±1.2 V differential from a 1.2 V bench reference, from 1.62 to 1.98 V and from −40 to 125 °C. Each input is sampled on the top plate of a 512-unit MIM capacitor DAC through a bootstrapped NMOS switch, and the H5 and H6 halves also sample it on their bottom plates to restore the full scale. A dynamic-bias comparator decides each bit. Its pre-amplifier has a tail capacitor in place of a tail transistor, and the capacitor is cut off early once the latch has decided. Synchronous SAR logic in SystemVerilog steps the DAC, and in the transistor transient it runs in Icarus through ngspice's d_cosim. A real-number SystemVerilog model around the same logic takes its parameters from block runs at each corner and gives the SNDR and linearity that transistor runs are too long for.

```
 vinp -1k-+-[glosar_bootswitch]-- topp --[glosar_cdac P: 512 Cu, 17 drivers]-- vref
          +-- H5, H6 bottom plates in track -----^
                                   topp --[glosar_trimdac P: 128 Cu behind 17 Cu, 7 drivers]-- tp[6:0]
 vinn -1k-+-[glosar_bootswitch]-- topn --[glosar_cdac N: 512 Cu, 17 drivers]-- vref
          +-- H5, H6 bottom plates in track -----^
                                   topn --[glosar_trimdac N: 128 Cu behind 17 Cu, 7 drivers]-- tn[6:0]

 topp, topn -> [glosar_preamp + Ctail] -> dip, din -> [glosar_latch] -> [inverters] -> [glosar_srlatch] -> cmp
                        ^-- stop (early cut-off) ------------'

 clkb 8 MHz, clks 500 kHz, rst_n, cmp -> [glosar_sar] -> trk, drive, cmpclk, dp[16:0], dn[16:0], dout[9:0], dvalid
```

## Results

Every figure below comes from one `.ci/run` on a fresh clone of this design (`make test`, 24 min 43 s on 8 cores), which ran `signoff run` on both configurations, except the comparator's 60-sample offset, which comes from `signoff sim signoff/glosar.toml comparator_offset --corner ff_hot_lowv --at dvcm=-0.1 --samples 60` on the same extracted core, outside CI. The comparator is drawn, so every figure that involves it is from its extracted layout (capacitance only). The sampler, the DAC and the trim arrays are not drawn, so their figures, and the transistor converter's, are from their schematics, with the extracted comparator inside the converter. The model's figures come from the real-number model with its parameters from block runs at the same corner on those netlists. Rows on `signoff/pending` are listed as open.

| Row | Limit | Figure | Worst corner | Source |
| --- | --- | --- | --- | --- |
| comp_offset_sigma | at most 5 mV | 2.91 mV (sigma of 20 samples); 4.42 mV over 60 samples at ff_hot_lowv, dvcm −0.1 | ff_hot, dvcm −0.1 | extracted |
| comp_offset_sigma_lowv (own row) | at most 5 mV | 3.07 mV (sigma of 20 samples); 4.42 mV over 60 samples | ff_hot_lowv, dvcm −0.1 | extracted |
| comp_offset_sigma_stretch | at most 3 mV (stretch) | not met: 4.42 mV over 60 samples at ff_hot_lowv, dvcm −0.1 (2.91 mV is CI's 20-sample figure at ff_hot, dvcm −0.1) | ff_hot_lowv, dvcm −0.1 | extracted |
| comp_decision_time | at most 3 ns | 2.38 ns | ss_cold, dvcm −0.1 | extracted |
| comp_decision_time_caplow (own row) | at most 3 ns | 2.66 ns | ss_cold_caplow, dvcm −0.1 | extracted |
| comp_energy | at most 250 fJ | 244.2 fJ | tt, dvcm +0.1 | extracted |
| comp_hold (own row) | decision held | held | every corner and dvcm | extracted |
| comp_noise (own row) | at most 500 µV rms | 345 µV, a .noise estimate | ff_hot, dvcm −0.1 | extracted |
| comp_decision_time (glosar_comparator.toml) | at most 3 ns | 2.38 ns | ss_cold, dvcm −0.1 | extracted |
| sampler_startup | boost ratio at least 0.9 | 1.001 | tt | schematic |
| sampler_droop (own row) | at most 1.17 mV | 0.37 mV | ff_hot | schematic |
| dac_parasitic (own row) | at most 45 Cu | 40.4 Cu, trim branch included | ff_hot_lowv | schematic |
| dac_settling (own row) | at most 0.25 LSB | 0.0015 LSB | ff_hot | schematic |
| dac_mid_dnl (own row) | at most 0.5 LSB | 0.093 LSB (5 samples a corner) | ss_cold_caplow | schematic |
| trim_step (own row) | at most 0.5 mV | 0.259 mV | ss_cold | schematic |
| trim_range (own row) | at least 18 mV | 31.93 mV | ss_cold_caplow | schematic |
| trim_monotonic (own row) | 0 codes | 0 | every corner | schematic |
| trim_ratio (own row) | at most 1 step | 0.37 steps | ff_hot | extracted comparator, schematic trim |
| converter_typical | at most 2 LSB | 0.42 LSB | tt | schematic, extracted comparator |
| converter_corners | at most 4 LSB | 0.43 LSB | ff_hot | schematic, extracted comparator |
| converter_monotonic | 0 steps | 0 | every corner | schematic, extracted comparator |
| converter_reach (own row) | ±1.19 V not on a rail | 1004 to 1014 and 9 to 19 | every corner | schematic, extracted comparator |
| converter_lsb (own row) | 2.344 to 2.44 mV | 2.368 to 2.416 mV | ff_hot, ss_cold | schematic, extracted comparator |
| comparator_cm (own row) | 0.91 to 0.97 V | 0.927 to 0.935 V | ff_hot, ss_cold | schematic, extracted comparator |
| model_agreement | at most 1 LSB | 1 LSB | ss_cold_caplow (0 at the other four) | model against the transistor converter |
| model_sndr | at least 57 dB | 60.08 dB | ff_hot_lowv | model |
| total_current | at most 100 µA | 15.9 µA | tt | schematic, extracted comparator, routed logic |
| total_current_stretch | at most 50 µA (stretch) | 15.9 µA | tt | schematic, extracted comparator, routed logic |
| logic_bench | 0 failed checks | 0 | | RTL around the ideal model, Icarus |
| logic_reset | 0 unknown outputs | 0 | | RTL around the ideal model, Icarus |
| flow_routed | 0 violations | 0 | | routed by the stock OpenROAD flow |
| flow_slack_slow | at least 0 ns | 0.900 ns | slow Liberty corner, 5% derate | routed, flow's extraction |
| flow_slack_fast | at least 0 ns | 0.291 ns | fast Liberty corner, 5% derate | routed, flow's extraction |

`signoff run signoff/glosar_comparator.toml` ends SIGNOFF PASS: KLayout and Magic DRC, Magic and netgen LVS, the extraction, its decision-time row and the planted layout fault. The drawn core is 10.80 × 40.21 µm (434 µm²) with 49.8 fF of extracted wiring. `signoff run signoff/glosar.toml` ends SIGNOFF PASS, and its four planted faults (DAC drivers unscaled, H5 and H6 drivers on vdd, the LSB unit cleared on the wrong side, two trim groups swapped) are caught; `signoff/pending` lists only the calibration, which is not built. The comparator now meets its energy limit with 2.3% to spare, on a second floorplan that puts the latch right above the input pair and the stop inverters, tail switches and precharge devices in one band, with 0.8u tail switches and lighter latch and clock devices. It misses the 237 fJ that the redraw aimed at. `make energy-split` splits the energy by block and by net, and the section on the energy in `doc/comparator.md` gives every attempt.

The offset trim acts on the top plates: a glosar_trimdac on each plate adds a charge of seven binary groups of the DAC's own unit behind a bridge of 17 units, about 0.25 mV a step and 32 mV at the largest code, a ratio of MIM capacitors and vref that holds over temperature (`doc/trim.md`). The trim rows are judged at every corner on its schematic and, for the trip point of the extracted comparator, in ratios against the trim's own charge. The logic does not drive tp and tn yet, so every converter bench holds them at code zero, and `signoff/pending` lists the calibration that will set them. The datasheet, `doc/datasheet.md`, gives every figure with its conditions, the power and the figure of merit.

The converter bench's codes in that run, with each code's error after the least-squares fit of offset and gain, and the model's codes on the same levels where they differ:

| Level (V) | tt | ss_cold | ff_hot | ss_cold_caplow | ff_hot_lowv |
| --- | --- | --- | --- | --- | --- |
| −1.05 | 73 (−0.42) | 77 (+0.17) | 68 (0.00) | 68 (−0.25) | 69 (+0.17) |
| −0.75 | 199 (+0.42) | 201 (−0.02) | 195 (+0.29) | 195 (+0.07) | 195 (−0.31) |
| −0.45 | 324 (+0.25) | 325 (−0.21) | 321 (−0.43) | 322 (+0.39), model 321 | 322 (+0.21) |
| −0.15 | 449 (+0.08) | 449 (−0.40) | 448 (−0.14) | 448 (−0.29) | 448 (−0.26) |
| +0.15 | 574 (−0.08) | 574 (+0.40) | 575 (+0.14) | 575 (+0.04) | 575 (+0.26) |
| +0.45 | 699 (−0.25) | 698 (+0.21) | 702 (+0.43) | 702 (+0.36) | 701 (−0.21) |
| +0.75 | 824 (−0.42) | 822 (+0.02) | 828 (−0.29) | 828 (−0.32) | 828 (+0.31) |
| +1.05 | 950 (+0.42) | 946 (−0.17) | 955 (0.00) | 955 (0.00) | 954 (−0.17) |
| +1.19 | 1008 | 1004 | 1014 | 1014 | 1013 |
| −1.19 | 15 | 19 | 9 | 9 | 10 |
| Fitted LSB (mV) | 2.397 | 2.416 | 2.368 | 2.368 | 2.372 |
| Comparator common mode (V) | 0.932 | 0.935 | 0.927 | 0.928 | 0.928 |
| Model SNDR (dB) | 60.68 | 60.97 | 60.10 | 60.84 | 60.08 |

![Converter codes and their errors after the fit at every corner, with the model's codes](doc/converter.png)

The plot is drawn by `make plots` (`scripts/plot_converter.py`, which needs matplotlib) from the converter runs of the same CI run.

Without padding, the top-plate parasitic alone left the reach near 1.27 V and the code about 5% wider than 2.34 mV (converter runs with the schematic comparator, before the padding). Fifteen grounded padding units on each top plate then brought the reach down, and the trim arrays' branch, about 15 Cu on each plate in hold, now takes their place: the reach is 1.21 to 1.24 V at every corner (512 times the fitted LSB of the CI run above), and `doc/sampler_dac.md` says how the load is set. The comparator common mode is the top plates' mean level as each evaluation starts.

### Crossings of the ranges

`make crossings` ran each block's shortest testbench once at the crossings of the ranges, outside CI, on the same design. Every figure, table and failure is in `runs/crossings.txt`. The comparator figures are extracted, the sampler and DAC figures schematic. Offset is the sigma of 6 samples.

| Crossing | Decision (ns) | Energy (fJ) | Offset (mV) | Decision held | Boost | Droop (mV) | Cpar (Cu) | Settling (LSB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold_caplow | 2.66 | 191 | 2.14 | yes | 1.00 | 0.00307 | 40.25 | 0.00044 |
| ff_hot_lowv | 1.40 | 399 | 1.57 | yes | 1.00 | 0.39 | 40.44 | 0.00144 |
| ff_cold_highv | 1.12 | 279 | 2.18 | yes | 1.00 | 0.02 | 40.24 | 0.000258 |
| ss_hot_caphigh | 2.26 | 218 | 1.74 | yes | 1.00 | 0.03 | 30.45 | 0.000510 |
| ss_hot_caplow | 2.38 | 212 | 1.74 | yes | 1.00 | 0.05 | 40.40 | 0.00138 |

Two crossings are kept as corners of `signoff/glosar.toml`, each with its own row: ss_cold_caplow for the decision time, where the tail capacitor is smallest against the slowest transistors, and ff_hot_lowv for the offset, which read 5.8 mV there (6 samples) before the latch inputs were lengthened. Six samples scatter too much to rank the crossings by offset (1.57 mV at ff_hot_lowv in this run, against 3.07 mV in CI's 20 samples), so the 20-sample row at ff_hot_lowv is the one that counts. The energy figures at the crossings are printed against a limit that holds at tt alone.

## Getting started

You need the tools of the SKY130 analog flow on this machine: ngspice 45 with d_cosim and Icarus support, Icarus Verilog 13, Yosys with read_slang, KLayout with its Python module, Magic and Netgen, the sky130A PDK under `$PDK_ROOT`, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (platform sky130hd), Python 3 with numpy, scipy and pytest (and matplotlib for `make plots`), and `signoff`, the project's sign-off command. Two commands do all the set-up and the work:

```
make        # checks the DAC netlist, draws the comparator, builds the co-simulation image, the synthesis and the routed logic, then runs the converter bench at tt
make test   # routes the logic, runs the Python and logic tests and signoff run on both configurations in signoff/ side by side, then prints signoff/pending
```

`make` runs the converter bench at tt: its block runs, the transistor converter on the eight levels and the two end points, and the model on the same levels. `signoff sim` prints the converter's figures after the offset and gain fit and the largest difference between the transistor and model codes, and the target then prints the table of both codes at each level from the bench's log, `build/signoff/glosar.sim.converter/spec/converter/tt/command.log`. The table is printed even when the run fails, and `make` fails if the log holds none. `make endpoints` converts ±1.19 V at tt and ff_hot and records the codes in `runs/endpoints.txt`, whatever they show.

`make layout` draws the comparator core into `build/gds/glosar_comparator.gds` with `$PYTHON_EXE` (or `python3`), and `make layout-plot` redraws `doc/comparator_layout.png`. Both signoff configurations read the GDS, so `make` and `make test` draw it first.

`make crossings` runs each block's shortest bench once at the crossings of the ranges, which CI does not run: comparator_speed, sampler_startup with dac, and comparator_offset with 6 samples. The crossings are ss_cold_caplow (ss, 1.62 V, −40 °C, res and cap low), ff_hot_lowv (ff, 1.62 V, 125 °C), ff_cold_highv (ff, 1.98 V, −40 °C), both with res and cap low as at ff_hot, and ss at 1.62 V and 125 °C with res and cap high (ss_hot_caphigh) and low (ss_hot_caplow). They are defined in `crossings/glosar_crossings.toml`, which includes `signoff/glosar.toml`, and ss_cold_caplow and ff_hot_lowv are corners of the project's configuration itself. Each row is judged at the crossing in place of its own corners, so a row held at one corner only (comp_energy at tt, for example) is printed against a limit that does not apply there. Every figure, row and table that `signoff sim` prints goes to `runs/crossings.txt`, failures too. A block is simulated again only when its cells, decks or the configurations change, so after a change to the comparator `make crossings` reruns the comparator alone. To run everything again, remove `build/crossings` first.

`make long` converts a 2^18-point tone near 10 kHz and a 2^18-point sine histogram with the real-number model at tt (about 10 minutes on one core) and records every figure in `runs/long.txt`. `make decision-sweep` runs the extracted comparator's decision-time deck from 10 µV to 100 mV at tt and ss_cold and records it in `runs/decision_sweep.txt`. `make energy-split` runs comparator_speed on the extracted comparator at tt, dvcm +0.1, then the same deck again with a 0 V meter on each block's supply, and records the energy of each block and the wiring energy of each net in `runs/energy_split.txt`. `runs/energy_split_first_drawing.txt` and `runs/energy_split_first_floorplan.txt` keep the same split of the first drawing and of the last design on the first floorplan. It fails unless the blocks and the wiring on vdd add up to the deck's own energy within 0.5 fJ. `make trim-drift` finds, for 20 mismatch samples of the extracted comparator at tt and 1.8 V, the trim code that the calibration's search settles on at 27 C, measures that code's residual offset at 27, −40 and 125 C in the same run, and records the table in `runs/trim_drift.txt`. `make plots` draws the pictures in `doc/` from the last whole run, the long records and the sweep, and needs matplotlib, so it is not part of `make test`. The notes on runs outside CI and plots give their figures and say which run each picture comes from.

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. While rows or parts stand on `signoff/pending`, the run ends SIGNOFF OPEN, and every open item is printed with its reason.

## Layout of the project

| Folder | Contents |
| --- | --- |
| `cells/` | SPICE of the leaf blocks (`glosar_bootswitch`, `glosar_cdac`, `glosar_trimdac`, and `glosar_comparator` with its pre-amplifier, latch and set-reset latch) and of the level above (`glosar_adc`) |
| `scripts/` | `gen_cdac.py` and `gen_trimdac.py`, which write `cells/glosar_cdac.spice` and `cells/glosar_trimdac.spice`, `draw_comparator.py`, which draws the comparator core, and `plot_layout.py` and the `plot_*.py` scripts of the datasheet's pictures |
| `rtl/`, `synth/`, `flow/`, `mk/` | SAR logic, the real-number model, the d_cosim wrapper, the Yosys script, the configuration of the OpenROAD flow and the logic's make targets |
| `benches/` | ngspice testbenches that `signoff` runs, the block run of each side's gain (`side_gain.sp`), and the model's driver in Icarus with its clocks (`model_run.sv`, `frame_clocks.sv`) |
| `glosar/` | the converter and model benches and their block runs (`converter_bench.py`, `model_bench.py`, `model_blocks.py`, `blockruns.py`, `model_params.py`, `model_sim.py`), and measurement code in Python: the least-squares fit, the monotonic count, the converter figures, SNDR and SFDR of a tone (`spectrum.py`), DNL and INL from ramp and sine histograms (`histogram.py`), the reader of code records, the readers of the flow's reports and of the routed netlist's ports, the readers of signoff runs behind the pictures (`runs.py`) and the runner of the logic bench |
| `tests/` | pytest tests, the logic bench and reset test in `tests/logic/`; their own inputs in `tests/cases/`, planted faults (patches that signoff applies to a copy) in `tests/faults/` |
| `signoff/` | the two sign-off configurations (`glosar.toml` for the converter, `glosar_comparator.toml` for the drawn comparator), their locked limits and the pending list |
| `crossings/` | the configurations of the crossings of the ranges and of the trim's drift record, outside CI |
| `runs/` | recorded results of the make targets that CI does not run (`runs/endpoints.txt`, `runs/crossings.txt`, `runs/long.txt`, `runs/decision_sweep.txt`, `runs/energy_split.txt`, `runs/energy_split_first_floorplan.txt`, `runs/energy_split_first_drawing.txt` and `runs/trim_drift.txt`) |
| `doc/` | block notes, the design review, notes on design failures, the notes on runs outside CI and plots, and the pictures |

The datasheet is `doc/datasheet.md`. The block notes are `doc/comparator.md`, `doc/sampler_dac.md`, `doc/trim.md`, `doc/logic.md` and `doc/model.md`, and `doc/plots.md` covers the runs outside CI and the pictures. The review of the plan is `doc/design_review.rst`.
