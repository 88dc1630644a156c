# glosar real-number model

The model (`rtl/glosar_model.sv`) is the converter in real-number SystemVerilog around the same `glosar_sar` RTL that the transistor converter runs in d_cosim. It runs in Icarus, is driven by `benches/model_run.sv` (one differential level a frame, the codes written as `dvalid` rises), and takes every parameter from block runs at the corner that it models. The converter and model benches in `signoff/glosar.toml` make those block runs themselves, on the extracted comparator and the schematic switch and DAC, so each figure of the model belongs to one corner of one run.

## Equations

At the falling edge of `trk` each side samples its input with kT/C noise on its total capacitance:

    vs = vin + sqrt(k·T / (Ctot·Cu)) · n,   n ~ N(0, 1) from the fixed seed

Before each evaluation each side's top plate is

    vtop = vcm + g · (vs − 0.6 V) + vref · Σ u_i · (b_i − b_i,first) / Ctot

where `g` is the side's measured large-signal gain, which holds the bottom-plate input share of H5 and H6, `vcm` its measured top-plate voltage at the first evaluation for an input at 0.6 V, `b_i` the state of control bit `i` (1 at vref) and `b_i,first` its state at the first evaluation (17'h001FF). Each switched plate `u_i` is the sum of its 2^(k−1) units, and every unit, the dummy and the padding units are drawn once from N(1, σu) with the fixed seed. `Ctot` in units is the sum of all drawn units plus the side's measured parasitic `Cpar`. Between the sampling instant and the evaluation the top plate moves towards its input at the measured droop rate, scaled by the voltage across the open switch against the 1.2 V of the droop run.

The comparator decides `vtop_p − vtop_n − Vos + vn > 0`, with its measured offset `Vos` and Gaussian noise `vn` of the .noise estimate's rms. The decision appears after

    t = t1mV + τ · ln(1 mV / |v|)

and a decision later than the next rising edge of `clkb` leaves the SR latch's previous one for the logic to take.

The model's LSB is `vref · (1/Ctot,p + 1/Ctot,n) / (g_p + g_n)`, and its `ideal_code` function gives the code of an ideal quantiser with that LSB, `floor(vdiff / LSB) + 512` clamped to 0 and 1023, which the logic bench compares against.

## Parameters and their block runs

| Parameter | Block run (deck) | Figure |
| --- | --- | --- |
| `gain_p`, `gain_n`, `vcm_p`, `vcm_n` | `benches/side_gain.sp`: switches, DAC, extracted comparator and logic at ±1.05 V and ±1.19 V | top plates 1 ns before the first evaluation against the sampled input, a line fit a side |
| `cpar_p`, `cpar_n` | the same run, with each side's trim array at code zero | each side's step per unit over the way back to the common mode (first to tenth evaluation), scaled to the run's codes |
| `pad_units` | the DAC netlist that signoff hands over | units that never switch, 0 since the trim arrays took their place |
| `offset_v` | `benches/comparator_offset.sp`, no mismatch, dvcm 0 | `offset_mv` |
| `delay_1mv_ns`, `delay_tau_ns` | `benches/comparator_speed.sp` at 1 mV and at 0.25 mV | `decision_ns` of both signs |
| `noise_v` | `benches/comparator_noise.sp`, dvcm 0 | `noise_uv`, a .noise estimate |
| `sigma_unit`, `unit_f` | `benches/dac_weights.sp` with the kit's mismatch on, seeds 1 to 4 | each plate's weight in units of the mean unit, and `unit_ff` |
| `droop_v` | `benches/sampler_startup.sp` | `droop_mv` over 1.5 µs with 1.2 V across the switch |
| `temperature_c`, `vref` | the corner | |

σu is the rms of every weight's deviation from its nominal units, each divided by the square root of its units, over the four samples. It therefore comes from the spread of the simulated weights and not from the kit's coefficient, and any systematic weight error raises it too.

The step is scaled to the block run's codes because the comparator's evaluations move the top plates. A strong decision leaves the pair's floating common source at another voltage, and the gate charge that follows changes the top plates by a few millivolts over a conversion. The static step from the top plates alone put the model's LSB 0.5% wide at tt, and the codes 2 LSB short at ±1.05 V. The scale that centres the residue before the tenth comparison in each code's bin was 0.9952 at tt. The ratio of the two sides' steps is kept as the static run measured it.

## Benches

The converter bench (`glosar/converter_bench.py`) runs the block runs without mismatch or noise, the transistor converter on its eight levels and the two end points, then the model on the same ten levels with no mismatch and no noise. It prints the converter's own figures and `model_difference_lsb`, the largest raw-code difference, which the row `model_agreement` holds to 1 LSB at every corner.

The model bench (`glosar/model_bench.py`) runs every block run, mismatch and noise included, and prints `sndr_db` for 4096 points of a tone at bin 2039 (fin = 2039/4096 · fs) at −0.5 dB of the model's measured full scale (`full_scale_v`, 512 LSB), held by the row `model_sndr` at every corner. It also converts a ramp of 20480 points 5% beyond both ends and prints `dnl_lsb`, `inl_lsb` (end-point) and `missing_codes`. The records are in the run's `model/` folder. `make long` adds a 2^18-point tone near 10 kHz and a 2^18-point sine histogram at tt and records them in `runs/long.txt`.

You can run either bench at one corner with:

```
signoff sim signoff/glosar.toml model --corner tt
```

## Figures

The CI run that the README's results come from (`.ci/run` on a fresh clone, `signoff run signoff/glosar.toml`) gave the following. Every figure is the model's, with its parameters from block runs on the extracted comparator and the schematic sampler and DAC at the same corner.

| Figure | tt | ss_cold | ff_hot | ss_cold_caplow | ff_hot_lowv |
| --- | --- | --- | --- | --- | --- |
| model_difference_lsb | 1 | 0 | 0 | 1 | 0 |
| sndr_db | 60.70 | 60.98 | 60.07 | 60.90 | 60.09 |
| sfdr_db | 79.6 | 80.8 | 78.2 | 79.7 | 77.8 |
| dnl_lsb, ramp | 0.26 | 0.21 | 0.26 | 0.21 | 0.26 |
| inl_lsb, ramp, end-point | 0.34 | 0.28 | 0.34 | 0.30 | 0.31 |
| full_scale_v | 1.227 | 1.237 | 1.212 | 1.212 | 1.215 |
| gain_p | 0.9127 | 0.9117 | 0.9140 | 0.9135 | 0.9138 |
| cpar_p (units) | 21.8 | 17.7 | 27.4 | 27.8 | 26.4 |
| step_scale | 0.9952 | 0.9951 | 0.9957 | 0.9949 | 0.9976 |
| offset_v (µV) | 54 | 34 | 132 | 24 | 93 |
| noise_v, .noise estimate (µV) | 240 | 178 | 342 | 182 | 342 |
| sigma_unit (%) | 0.361 | 0.337 | 0.388 | 0.388 | 0.388 |
| droop_v (µV) | 17 | −2 | 362 | 3 | 381 |

At tt the model's codes differ from the transistors' by one code at −0.75 V and +0.75 V, and at ss_cold_caplow at −0.45 V, and they agree at every other level and corner. Each of those levels lies within 0.11 LSB of a code edge on the transistors' fitted line (+0.75 V at tt is 824.42 codes on it), so a difference of a few hundredths of an LSB between the model's line and the transistors' moves it across the edge. The P and N sides' gains agree within 0.005% at every corner. At the cold corners the droop is a few microvolts of either sign.

## Planted fault

`tests/faults/sampled_drivers_on_vdd.patch` takes the source of the enable pfet of the H5 and H6 three-state drivers in `scripts/gen_cdac.py` to vdd instead of vref, so those halves swing to vdd and weigh half as much again. The model's σu follows the weights, and the row `model_sndr` must catch it.

## Design failures

- The first version of the model read its parameters with a string `case`, which Icarus 13 compares with a zero-width value, so every name missed and the model ran on its nominal values. It now compares the names in an `if` chain and fails on any unknown one.
- The first step per unit came from the H8 step at the first evaluation, where one top plate is 0.48 V above the common mode. The plate's capacitance varies with its voltage, and the model's LSB came out 0.57% wide, 2 LSB at ±1.05 V. The step is now taken over the whole way back to the common mode and scaled to the codes.
- At 10 µV the comparator_speed deck's positive decision never came, because the comparator's systematic offset is about 50 µV. The small-input run uses 0.25 mV.
