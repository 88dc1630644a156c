# glosar datasheet

glosar is a 10-bit, 500 kS/s differential successive-approximation ADC on SKY130 for the telemetry channel of a power-management chip. It converts ±1.2 V differential from a 1.2 V reference, from a 1.62 to 1.98 V supply, over −40 to 125 °C. Each input is sampled on the top plate of a 512-unit MIM capacitor DAC through a bootstrapped NMOS switch, and the H5 and H6 halves of each side also sample it on their bottom plates, which restores the full scale that the top-plate parasitic would take away. A dynamic-bias comparator, whose pre-amplifier integrates onto a tail capacitor and is cut off once its latch has decided, takes each bit. Synchronous logic steps the DAC and delivers an offset-binary code once a frame.

This page is a user guide to the IP as it stands in this repository. Every figure names the run that made it and says whether it comes from the extracted layout (the comparator core), the schematic (the sampler and DAC, and the converter around the extracted comparator) or the real-number model.

## Pins

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| vinp, vinn | analog in | 0 to 1.2 V each, common mode 0.6 V | differential input, ±1.2 V full scale, 1 kΩ source a side |
| vref | supply in | 1.2 V, 10 Ω and 100 nF at the pin | DAC driver supply, which draws only switching charge |
| vdd | supply | 1.62 to 1.98 V | every block and the logic |
| vss | supply | 0 V | ground and substrate |
| clkb | in | vdd levels, 100 ps edges | 8 MHz bit clock |
| clks | in | vdd levels | 500 kHz frame clock, rising on a falling edge of clkb |
| rst_n | in | vdd levels | asynchronous reset, active low |
| dout[9:0] | out | vdd levels | conversion result, offset binary (1023 for the most positive input) |
| dvalid | out | vdd levels | high for one clkb period when dout is new |

## Operating conditions

| Quantity | Range |
| --- | --- |
| Supply vdd | 1.62 to 1.98 V |
| Temperature | −40 to 125 °C |
| Reference vref | 1.2 V from the bench |
| Input | ±1.2 V differential at 0.6 V common mode, through 1 kΩ a side |
| Sample rate | 500 kS/s (clks), bit clock 8 MHz (clkb) |
| LSB | 2.34 mV nominal. The fitted LSB is 2.37 to 2.42 mV, so the reach is 1.21 to 1.24 V |

The corners simulated are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, −40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 °C, low), and two crossings kept as corners of the project: ss_cold_caplow (ss, 1.62 V, −40 °C, low) and ff_hot_lowv (ff, 1.62 V, 125 °C, low).

## Timing of a conversion

One conversion takes 16 periods of clkb (2 µs). The logic acts on rising edges of clkb, and it starts a frame at the first rising edge that sees clks high after seeing it low. The comparator evaluates while clkb is low (cmpclk), and its decision is taken at the next rising edge, so the DAC has 62.5 ns to settle and the comparator 62.5 ns to decide.

| Cycle | Action |
| --- | --- |
| 0 to 3 | trk high: the top plates and the H5 and H6 bottom plates track the input for 500 ns |
| 4 | trk falls at the sampling instant, and no bottom plate is driven |
| 5 | H8, H6 and H5 go to vref and the first comparison (b9) is made |
| 6 to 14 | each decision switches one capacitor pair (pairs 8 to 1, then the LSB unit of the higher side), and the next comparison is made |
| 15 | the tenth comparison gives b0, dout is loaded, dvalid is high and the DAC returns to its track state |

While rst_n is low the sampler is held in hold so that the bootstrap capacitors charge, the DAC is in its track state, cmpclk is low and dout is 0. The first frame after reset starts at cycle 0 and converts correctly. An input beyond full scale gives 0 or 1023, never a wrapped code.

## Results

The figures below come from one `.ci/run` on a fresh clone of this design (`make test`, which ran `signoff run` on `signoff/glosar.toml` and `signoff/glosar_comparator.toml`, 24 min 43 s on 8 cores), except the comparator's 60-sample offset, which comes from `signoff sim signoff/glosar.toml comparator_offset --corner ff_hot_lowv --at dvcm=-0.1 --samples 60` on the same extracted core, outside CI. Each gives the worst case over the corners and conditions that its row covers. "Extracted" is the comparator's drawn layout with its capacitance, "schematic" the sampler, the DAC and the trim arrays as drawn in SPICE with the extracted comparator inside, and "model" the real-number model with its parameters from block runs at the same corner. Rows of the project's own are marked. Comparator noise is a .noise estimate.

### Comparator

| Row | Condition | Limit | Figure | Worst corner | Source |
| --- | --- | --- | --- | --- | --- |
| comp_offset_sigma | sigma of 20 mismatch samples, every corner, dvcm −0.1, 0 and +0.1 V | at most 5 mV | 2.91 mV (20 samples); 4.42 mV over 60 samples at ff_hot_lowv, dvcm −0.1 | ff_hot, dvcm −0.1 | extracted |
| comp_offset_sigma_lowv (own) | as above at ff_hot_lowv | at most 5 mV | 3.07 mV (20 samples); 4.42 mV over 60 samples | ff_hot_lowv, dvcm −0.1 | extracted |
| comp_offset_sigma_stretch | as comp_offset_sigma | at most 3 mV (stretch) | not met: 4.42 mV over 60 samples at ff_hot_lowv, dvcm −0.1 (2.91 mV is CI's 20-sample figure at ff_hot, dvcm −0.1) | ff_hot_lowv, dvcm −0.1 | extracted |
| comp_decision_time | ±1 mV, ss_cold | at most 3 ns | 2.38 ns | ss_cold, dvcm −0.1 | extracted |
| comp_decision_time_caplow (own) | ±1 mV, ss_cold_caplow | at most 3 ns | 2.66 ns | ss_cold_caplow, dvcm −0.1 | extracted |
| comp_energy | +1 mV cycle, tt | at most 250 fJ | 244.2 fJ | tt, dvcm +0.1 | extracted |
| comp_hold (own) | decision held 10 ns after the clock falls | held | held | every corner and dvcm | extracted |
| comp_noise (own) | input-referred, .noise estimate over the integration window | at most 500 µV rms | 345 µV | ff_hot, dvcm −0.1 | extracted |

The comparator's systematic offset without mismatch is −0.06 to +0.07 mV (block runs of the model bench at the five corners). Its decision time grows as the log of the input falls, by about 0.06 ns a factor of e at tt (the converter bench's block runs at 1 mV and 0.25 mV).

### Sampler and DAC

| Row | Condition | Limit | Figure | Worst corner | Source |
| --- | --- | --- | --- | --- | --- |
| sampler_startup | boost of the first track phase after power-up over the settled one | at least 0.9 | 1.001 | tt | schematic |
| sampler_droop (own) | 1.5 µs of hold, vin 0 | at most 1.17 mV | 0.37 mV | ff_hot | schematic |
| dac_parasitic (own) | top-plate capacitance beyond the switched array, trim branch included | at most 45 units | 40.4 units | ff_hot_lowv | schematic |
| dac_settling (own) | H8 step, 50 ns after its edge | at most 0.25 LSB | 0.0015 LSB | ff_hot | schematic |
| dac_mid_dnl (own) | one side's weights with mismatch, 5 samples a corner | at most 0.5 LSB | 0.093 LSB | ss_cold_caplow | schematic |

Each side holds 1.43 pF of switched units at cap low (unit sigma 0.37% from the kit's coefficient, kT/C 88 µV at 125 °C, dac bench). The unit sigma that the DAC weights give over four mismatch samples is 0.34 to 0.39% (model bench block runs).

### Transistor converter

| Row | Condition | Limit | Figure | Worst corner | Source |
| --- | --- | --- | --- | --- | --- |
| converter_typical | eight levels, error after the offset and gain fit, tt | at most 2 LSB | 0.42 LSB | tt | schematic |
| converter_corners | as above, every corner | at most 4 LSB | 0.43 LSB | ff_hot | schematic |
| converter_monotonic | eight levels | 0 steps | 0 | every corner | schematic |
| converter_reach (own) | ±1.19 V | neither 0 nor 1023 | 1004 to 1014 and 9 to 19 | every corner | schematic |
| converter_lsb (own) | fitted LSB | 2.344 to 2.44 mV | 2.368 to 2.416 mV | ff_hot, ss_cold | schematic |
| comparator_cm (own) | comparator input common mode as each evaluation starts | 0.91 to 0.97 V | 0.927 to 0.935 V | ff_hot, ss_cold | schematic |
| total_current | 500 kS/s, tt | at most 100 µA | 15.9 µA | tt | schematic, routed logic |
| total_current_stretch | as above | at most 50 µA (stretch) | 15.9 µA | tt | schematic, routed logic |

### Model

| Row | Condition | Limit | Figure | Worst corner | Source |
| --- | --- | --- | --- | --- | --- |
| model_agreement | raw codes of the model and the transistor converter on the eight levels and ±1.19 V | at most 1 LSB | 1 LSB | ss_cold_caplow (0 at the other four) | model and schematic |
| model_sndr | 4096 points, fin = 2039/4096 · fs, −0.5 dB of the measured full scale, fixed-seed DAC mismatch, kT/C and comparator noise | at least 57 dB | 60.08 dB | ff_hot_lowv | model |

| Figure of the model bench | tt | ss_cold | ff_hot | ss_cold_caplow | ff_hot_lowv |
| --- | --- | --- | --- | --- | --- |
| SNDR (dB) | 60.68 | 60.97 | 60.10 | 60.84 | 60.08 |
| SFDR (dB) | 78.5 | 80.0 | 78.7 | 77.7 | 78.2 |
| ENOB (bits) | 9.79 | 9.84 | 9.69 | 9.81 | 9.69 |
| Measured full scale (V) | 1.227 | 1.237 | 1.212 | 1.212 | 1.215 |
| DNL of the ramp (LSB) | 0.26 | 0.26 | 0.32 | 0.21 | 0.31 |
| INL of the ramp, end-point (LSB) | 0.31 | 0.24 | 0.36 | 0.26 | 0.38 |
| Missing codes | 0 | 0 | 0 | 0 | 0 |
| Comparator noise, .noise estimate (µV) | 234 | 173 | 339 | 175 | 339 |

`make long` converts two records of 2^18 points with the model at tt, outside CI (`runs/long.txt`, run from the same design as the CI run). A tone at bin 5243 (10.0 kHz) at −0.5 dB of the measured full scale gives 60.70 dB SNDR and 79.6 dB SFDR. A sine that overdrives both ends by 1% gives, by its code histogram, a DNL of 0.13 LSB and an end-point INL of 0.18 LSB, with no missing code. The ramp's figures above carry more of the model's noise and of the counting step, because the ramp gives each code only about 19 samples.

### Logic

| Row | Condition | Limit | Figure | Source |
| --- | --- | --- | --- | --- |
| logic_bench | self-checking bench of 522 frames around the ideal model | 0 failed checks | 0 | RTL, Icarus |
| logic_reset | reset at power-up and mid-conversion, outputs at every clock edge | 0 unknown outputs | 0 | RTL, Icarus |
| flow_routed | stock OpenROAD flow on sky130hd | 0 violations | 0 | routed |
| flow_slack_slow | ss, 1.60 V, −40 °C, 5% derate | at least 0 ns | 0.900 ns (hold) | routed, flow's extraction |
| flow_slack_fast | ff, 1.95 V, −40 °C, 5% derate | at least 0 ns | 0.291 ns (hold) | routed, flow's extraction |

The routed logic is 83.5 µm square, with 287 cells and 77 taps.

## Power

The current bench converts one frame at tt (1.8 V, 27 °C) after a hold, with the logic from its routed netlist (no wiring capacitance), and averages the current over the frame.

| Part | Current (µA) | Power (µW) | Source |
| --- | --- | --- | --- |
| Supply (vdd) | 14.89 | 26.8 | current bench, CI run |
| of which the comparator | 0.65 | 1.17 | 234 fJ a decision at dvcm 0, ten decisions a frame (comparator_speed, CI run) |
| of which the logic, the switch drivers and leakage | 14.24 | 25.6 | the rest |
| Reference (vref) | 1.00 | 1.20 | current bench, CI run |
| Total | 15.89 | 28.0 | |

The current bench does not split the rest of the supply current between the logic (62 flip-flops, a clock tree of 12 `clkbuf_2` and the port buffers at 8 MHz), the switch drivers and leakage. The synthesised logic without its clock tree and port buffers gave 11.5 µA in all.

The Walden figure of merit, P / (2^ENOB · fs), is 28.0 µW / (2^9.79 · 500 kS/s) = 63 fJ a conversion step at tt, with the ENOB of the model's 4096-point tone at tt. With the worst corner's ENOB (9.69 at ff_hot_lowv) and the tt power it is 68 fJ.

## Sizing the tail capacitor

The pre-amplifier has no tail transistor. Its input pair discharges dip and din, which are precharged to vdd, into a tail capacitor Ctail that is reset to ground in every reset phase, and the common-mode current charges Ctail until the pair runs out of gate-source voltage. The integration therefore stops by itself, and the energy drawn from the supply is about the charge that Ctail and the common source take plus the drop on dip and din.

The gain of the pre-amplifier is the differential drop on dip and din over the input, which grows with the time the pair integrates, and its common-mode drop, Ctail·Vtail/(2·Cp) for the tail voltage Vtail that the pair reaches and the capacitance Cp of dip and din, must reach the trigger level of the latch's PMOS input devices. A small Ctail fills before dip and din have fallen far enough, and the latch then regenerates from a small, slow drop: the decision is late and the pre-amplifier's gain is low, so the latch's own offset counts for more. A large Ctail drains dip and din and spends energy.

The binding case is slow transistors at −40 °C and 1.62 V with the input common mode 0.1 V below the 0.94 V that the DAC sets, where the pair runs out of Vgs soonest, and with the MIM capacitors at their low end, where Ctail is 24% below its value at ss_cold. That crossing is kept as the corner ss_cold_caplow with its own decision-time row. A capacitor of 7 µm square sized at cap high took 3.16 ns there on the schematic, against a limit of 3 ns. Ctail is 10.4 µm square (222 fF at nominal), and the extracted core decides in 2.66 ns there.

At the fast corners the same capacitor would let the pair drain dip and din to the ground, so the tail switch opens two gate delays after the latch has decided (the early cut-off). This bounds the swing and the energy at every corner but the slow ones, where the cut-off comes after the tail has filled. The energy is budgeted at tt with the common mode 0.1 V high. There the charge that flows in the cut-off's own delay counts, so the three tail switches are 0.8 µm wide: their series resistance slows Ctail's charging, which saved 8 fJ at tt against 1 µm switches and cost 0.18 ns at ss_cold_caplow, while each 0.25 µm more on Ctail's side buys back about 0.1 ns for 1.6 fJ (`signoff sim` runs of comparator_speed on the extracted core, 9.75 µm against 10 µm). The schematic, which has no wiring, draws far less than the extracted core, so the wiring of the drawn core sets most of the rest.

## Offset trim

The comparator's offset is cancelled by a charge on the top plates. Each plate carries a glosar_trimdac: seven binary groups of the DAC's own unit (64 down to 1) and a terminating unit join on a bridge node, which meets the top plate through 17 units in parallel. A group's driver raises its bottom plates from vss to vref after the sampling instant, so the plate moves by a ratio of MIM capacitors times vref, which holds over temperature and the capacitor corners. The code is sign and magnitude: sign 0 raises topp, sign 1 raises topn, and code zero switches nothing, so every comparator row above is a row at code zero. The trim's controls are the analog top's tp[6:0] and tn[6:0] (glosar_adc). The logic does not drive them yet, so every converter bench holds them low. The array is described in `doc/trim.md`.

| Row | Condition | Limit | Figure | Worst corner | Source |
| --- | --- | --- | --- | --- | --- |
| trim_step (own) | largest top-plate step between neighbouring codes, at the corner's Ctot | at most 0.5 mV | 0.259 mV | ss_cold | schematic |
| trim_range (own) | top-plate move at code 127 | at least 18 mV | 31.93 mV | ss_cold_caplow | schematic |
| trim_monotonic (own) | codes whose step is negative or over twice the median | 0 | 0 | every corner | schematic |
| trim_ratio (own) | the extracted comparator's trip point at codes 0, ±63, ±64, ±127 against the trim's own charge ratios | at most 1 step | 0.37 steps | ff_hot | extracted comparator, schematic trim |

Calibrate after every power-up, at the temperature of use. The trim's step holds over temperature, but the comparator's own offset drifts: for 20 mismatch samples of the extracted comparator at tt and 1.8 V, a code found at 27 C left at most 0.24 mV at 27 C, 0.44 mV at −40 C and 0.94 mV at 125 C (`make trim-drift`, `runs/trim_drift.txt`). That is about 0.01 mV a degree at worst, so calibrate again whenever the die has moved by more than about 20 C since the last calibration, and after any change of supply, whose drift is not measured.

## Plots

The pictures are drawn by `make plots` from the runs named under each. `doc/plots.md` says how.

![Converter codes and their errors after the fit at every corner, with the model's codes](converter.png)

The transistor converter's error after the offset and gain fit on its eight levels at the five corners, with the model's codes on the same levels (schematic sampler and DAC with the extracted comparator, and the model, from the CI run of the results above).

![Spectrum of the model's 4096-point tone at the worst corner](model_spectrum.png)

The model's 4096-point tone at bin 2039, −0.5 dB of the measured full scale, at ff_hot, the corner with the lowest SNDR (model, from the CI run).

![DNL and INL of the model](model_dnl.png)

DNL and end-point INL of the model from the 2^18-point sine histogram of `make long` at tt (model, recorded in `runs/long.txt`).

![Comparator decision time against input](decision_time.png)

Decision time of the extracted comparator from 30 µV to 100 mV at tt and from 100 µV at ss_cold, dvcm 0 (extracted, from `make decision-sweep`, recorded in `runs/decision_sweep.txt`). Below that the negative step does not overcome the comparator's systematic offset of about −15 µV at tt, so no time is measured there.

![Comparator core layout](comparator_layout.png)

The comparator core as `scripts/draw_comparator.py` draws it, 10.80 × 40.21 µm with Ctail at the bottom, the input pair's common-centroid quad above it, then the latch, the band of stop inverters, tail switches and precharge devices, the clock buffer and the set-reset latch (`make layout-plot`).
