# Offset trim array

Each top plate carries a glosar_trimdac, which cancels the comparator's offset with a charge added to the plate after the sampling instant. The array holds seven binary groups of the DAC's own 1.2 um unit (64, 32, 16, 8, 4, 2 and 1 units) and one terminating unit. Their top plates join on a bridge node, which meets the DAC top plate through a bridge capacitor Cb of 17 units. When a group's driver raises its bottom plates from vss to vref, the DAC top plate moves by

vref·Cu·Cb / ((Cb + 128·Cu + Cbp)·Ctot)

per unit of the group, where Cbp is the bridge node's own parasitic and Ctot is the whole top-plate capacitance in hold. This is about 0.25 mV a unit and about 32 mV at code 127. The step is a ratio of MIM capacitors and vref, so it holds over temperature and the capacitor corners. Only the part of Ctot that is not MIM moves it between corners, by a few percent. Cbp scales every group alike, so it cannot break the binary ratio.

The netlist is generated, and `make cells` checks that the committed file equals a fresh one:

```
python3 scripts/gen_trimdac.py
```

| Port | Direction | Function |
| --- | --- | --- |
| top | inout | DAC top plate of the side |
| ctl6 to ctl0 | in | magnitude bits, ctlK switches the group of 2^K units, vdd-level logic |
| trk | in | resets the bridge node to vss while high |
| vref, vdd, vss | supply | |

## Operation

While trk is high the bridge node is held at vss by a small NMOS and every control is low, so every group's bottom plate is on vss and the array holds no charge. At the sampling instant trk falls and the bridge floats with the top plate. The logic raises the controls of one side with H8 at cycle 5 and drops them at cycle 15. A control at 1 puts its group's bottom plates at vref. The bridge then rises from about 0 V at code zero to about 1 V at code 127, so its reset NMOS is never forward-biased.

In hold the branch loads the top plate with Cb in series with the bridge node's capacitance to ground, about 15 units. It takes the place of the grounded padding units of the capacitor DAC, so the reach and the LSB stay where the padding held them. The bridge reset's kT/C and charge injection reach the top plate divided by about Ctot/Cb and are the same on both sides.

Every control and trk enters through a minimum inverter on vdd. Each control's inverter drives an output inverter between vref and vss, as in the capacitor DAC.

## Sizes

| Device | Size | Reason |
| --- | --- | --- |
| Group and termination units (cap_mim_m3_1) | 1.2u x 1.2u, one instance per unit | the DAC's own unit, so each weight is a ratio of one capacitor |
| Bridge capacitor | 17 units of 1.2u x 1.2u in parallel | about 0.25 mV a step. One large plate would move the step by 17% between the capacitor corners through the kit's perimeter term |
| Bridge capacitor orientation | bottom plates on the bridge | their parasitic to the substrate then scales every weight alike instead of loading the top plate |
| Bridge reset (nfet_01v8) | 0.42u/0.5u | resets the bridge well inside the 500 ns track phase. It is long to cut its leakage in hold, about 3 pA at ff_hot with the bridge near 1 V |
| Group 6 output driver | pfet 1.26u, nfet 0.63u | scaled per unit as the DAC's drivers, which settle within 50 ns at ss_cold |
| Group 5 to 0 output drivers | pfet 0.84u, nfet 0.42u | minimum, settled 50 ns after the edge at ss_cold |
| Input inverters, trk buffers | pfet 0.84u, nfet 0.42u | minimum, one gate each |

The sizes were checked with scratch ngspice runs of the trim_weights deck with extra measures. At ss_cold group 6 delivers all but 0.03% of its charge 20 ns after its edge, and groups 6 and 5 are settled to the simulator's accuracy at 50 ns. At ff_hot with code 127, the reset's leakage moves the top plate by about 2.5 µV over 1.5 µs of hold (3.5 µV with a 0.15 µm reset).

The wire loads in the netlist are estimates before layout: 5 fF on the bridge node, which is the branch's whole wiring budget on the top plate, and 2 fF plus 0.4 fF a unit on each group's bottom-plate net.

## Load on the top plate

The branch's load in hold (load_units, about 15 units) replaces the 15 padding units that the capacitor DAC held before the trim, so `PAD_UNITS` in `scripts/gen_cdac.py` is 0. The real-number model counts the units of glosar_cdac in the netlist and takes the rest of each side's capacitance, trim branch included, from the converter's measured step, so it follows without a constant of its own. The sampler, the DAC and the trim arrays are schematics in the figures below. cpar_units is from `signoff sim signoff/glosar.toml dac --corner tt,ss_cold,ff_hot,ss_cold_caplow,ff_hot_lowv -j 2`, where the dac testbench holds a trim array at code zero on its top plate beside its 20 fF comparator stand-in. The converter's figures are from `signoff sim signoff/glosar.toml converter --corner CORNER` on the extracted comparator, with both trim arrays at code zero. The reach is 512 times lsb_mv.

| Corner | cpar_units (at most 45) | lsb_mv (2.344 to 2.44) | reach (V) | end_codes_clipped | vcm_cmp_v (0.91 to 0.97) | model_difference_lsb |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 34.4 | 2.3945 | 1.226 | 0 | 0.932 | 0 |
| ss_cold | 30.1 | 2.4156 | 1.237 | 0 | 0.935 | 0 |
| ff_hot | 40.4 | 2.3675 | 1.212 | 0 | 0.927 | 0 |
| ss_cold_caplow | 40.3 | 2.3682 | 1.213 | 0 | 0.928 | 1 |
| ff_hot_lowv | 40.4 | 2.3720 | 1.214 | 0 | 0.928 | 0 |

With the padding in place as well, cpar_units rose by 15.0 units at every corner (49.5 at tt, 55.4 at ff_hot), so the padding had to go. The fitted LSB is within 0.003 mV of the figures recorded with the 15 padding units and no trim array (Sampler and capacitor DAC, Padding units).

## Weights

The trim_weights testbench measures the array as dac_weights measures the DAC. A bench source holds the top plate at 0.93 V, the comparator's common mode, with the sampler in hold and its input at the same level. After a bridge reset, the trim controls step from 0 to vdd one at a time, ctl0 first, every 80 ns, and each stays high. A current-controlled source copies the top-plate source's current onto a 1 pF meter, which is read 10 ns before each step. The same deck then steps one DAC unit (the LSB unit of a glosar_cdac in hold) through its own driver for the scale in units, and steps the top-plate source by 100 mV for the corner's Ctot. Ctot holds the DAC, the sampler in hold, the trim array and the comparator input as the dac testbench models it (20 fF). A second meter on the trim branch alone gives its load on the top plate for the same step.

| Figure | Meaning |
| --- | --- |
| weight_0 to weight_6 | each group's charge onto the held top plate, in DAC units |
| step_mv | the largest top-plate step between neighbouring codes 0 to 127, at the corner's Ctot |
| range_mv | the top-plate move at code 127 |
| nonmonotonic | codes from 0 to 126 whose step is negative or more than twice the median step |
| load_units | the branch's load on the top plate in hold, in units |
| cb_units | Cb in units, from the charge ratio r of the whole code and the load L as L / (1 − r) |

The step from code c to c + 1 is w_k minus the sum of the weights below k, for k the lowest zero bit of c. Of the 127 steps, 64 are the k = 0 step, so the median step is weight_0. The rows trim_step (at most 0.5 mV), trim_range (at least 18 mV) and trim_monotonic (0) are judged at every corner. A run takes about 6 s.

The figures below are from the schematic, with `signoff sim signoff/glosar.toml trim_weights --corner tt,ss_cold,ff_hot,ss_cold_caplow,ff_hot_lowv -j 2`. The DAC holds no padding units.

| Corner | step_mv | range_mv | nonmonotonic | cb_units | load_units | Ctot (pF) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.2563 | 32.37 | 0 | 17.000 | 15.03 | 1.992 |
| ss_cold | 0.2586 | 32.69 | 0 | 17.000 | 15.02 | 2.525 |
| ff_hot | 0.2540 | 31.93 | 0 | 17.003 | 15.04 | 1.548 |
| ss_cold_caplow | 0.2533 | 31.93 | 0 | 17.000 | 15.03 | 1.549 |
| ff_hot_lowv | 0.2540 | 31.93 | 0 | 17.003 | 15.04 | 1.548 |

| Corner | weight_0 | weight_1 | weight_2 | weight_3 | weight_4 | weight_5 | weight_6 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.11605 | 0.23210 | 0.46422 | 0.92846 | 1.8570 | 3.7141 | 7.4287 |
| ss_cold | 0.11630 | 0.23261 | 0.46522 | 0.93046 | 1.8610 | 3.7221 | 7.4445 |
| ff_hot | 0.11568 | 0.23134 | 0.46280 | 0.92574 | 1.8516 | 3.7035 | 7.4076 |
| ss_cold_caplow | 0.11569 | 0.23139 | 0.46279 | 0.92559 | 1.8513 | 3.7027 | 7.4061 |
| ff_hot_lowv | 0.11567 | 0.23134 | 0.46281 | 0.92574 | 1.8516 | 3.7035 | 7.4076 |

The largest step is the one from 63 to 64, about 0.6% above the median at tt and 1.0% at ff_hot. The capacitance on the bridge, the reset NMOS's drain junction in part, falls as the bridge rises with the code, so the higher groups gain a little. With the mismatch off the weights are the only source of a wrong step, and the planted fault trimdac_groups_swapped (the 64- and 32-unit groups exchanged) gives nonmonotonic = 3 at every corner.

## Trip point of the comparator

The trim deck (`benches/trim.sp`) checks that the extracted comparator's trip point moves by the trim's own weights. Each input is driven as in the comparator testbenches, a bench source coupled onto a floating node through 1.9 pF with 70 fF to ground, and a glosar_trimdac hangs on each of the two nodes. In every transient trk is high through the operating point and falls at 4 ns, the controls rise at 8 ns and the clock first rises at 20 ns, and the decision read is the second one. One ngspice run finds the trip point by bisection at codes 0, ±64, ±63 and ±127, changing the control sources between transients without a reset. A third array, its top plate held at 0.93 V with a charge meter as in the weights deck, follows whichever side's controls are raised and gives the trim's own charge W(c) at each code.

The bench's fixed 1.9 pF is not the corner's Ctot, so its moves are 0.76 to 1.25 times the trim's steps on the converter's plates, and the deck is judged in ratios. It prints each trip point and its move from code zero in mV, and ratio_err_steps, the larger over both sides of two errors in units of one step (move(64)/64): move(127)/move(64) against W(127)/W(64), and move(64) − move(63) against W(64) − W(63). The row trim_ratio holds it to one step at every corner. A trip point at the edge of its search window leaves the figure unprinted, so the row fails. The deck must keep its 50 ps time step, because a step allowed to grow to 1 ns between edges moved the trip points at 63 and 64 by 0.16 mV. It takes about 4 CPU-minutes a corner.

The figures below are from the CI run that the README's results come from (`signoff run signoff/glosar.toml`, extracted comparator with schematic trim arrays). Moves are for sign 0, whose trip point falls; sign 1 gave the same within 0.03 mV.

| Corner | Trip point at code 0 (mV) | move(64) (mV) | move(127) (mV) | ratio_err_steps |
| --- | --- | --- | --- | --- |
| tt | −0.015 | −15.89 | −31.53 | 0.018 |
| ss_cold | −0.063 | −20.19 | −40.07 | 0.014 |
| ff_hot | +0.073 | −12.25 | −24.28 | 0.365 |
| ss_cold_caplow | −0.054 | −12.25 | −24.33 | 0.043 |
| ff_hot_lowv | +0.034 | −12.25 | −24.32 | 0.182 |

The deck's moves are the trim's top-plate moves scaled by the corner's Ctot over the bench node's capacitance (about 2.0 pF with the trim branch), as expected, and their ratios agree with the trim's own charge within 0.37 of a step at every corner.

## Drift over temperature

The trim's step does not drift, but the comparator's own offset does. `make trim-drift` runs `benches/trim_drift.sp` through `crossings/glosar_trim_drift.toml`, outside CI, for 20 mismatch samples of the extracted comparator at the tt process and 1.8 V. For each sample it searches the code at 27 C as the calibration will (the sign at code zero, then each magnitude bit from the MSB, keeping a bit while the decision keeps the sign's), then holds that code and bisects the residual offset at 27, −40 and 125 C, changing the temperature between transients with `option temp` (which gave the same offsets as separate runs with the same seed). `glosar/trim_drift.py` reads each sample's log into the table of `runs/trim_drift.txt`.

The record on the design (`runs/trim_drift.txt`, extracted comparator, schematic trim arrays) gives the following. The codes are signed, + for sign 0 and − for sign 1.

| Sample | Code | 27 C (mV) | −40 C (mV) | 125 C (mV) |
| --- | --- | --- | --- | --- |
| 1 | +17 | 0.210 | −0.044 | 0.825 |
| 2 | −6 | −0.229 | −0.132 | −0.278 |
| 3 | −7 | −0.210 | 0.054 | −0.454 |
| 4 | +3 | 0.229 | 0.396 | −0.376 |
| 5 | −8 | −0.005 | −0.444 | 0.942 |
| 6 | +9 | 0.093 | 0.054 | 0.161 |
| 7 | +2 | 0.083 | −0.024 | 0.513 |
| 8 | −11 | −0.151 | 0.142 | −0.903 |
| 9 | +0 | −0.083 | −0.171 | 0.151 |
| 10 | −7 | −0.044 | 0.269 | −0.786 |
| 11 | −27 | −0.239 | 0.073 | −0.854 |
| 12 | +4 | 0.142 | 0.171 | 0.073 |
| 13 | −6 | −0.093 | −0.278 | 0.298 |
| 14 | −4 | −0.054 | −0.181 | 0.308 |
| 15 | +11 | 0.181 | −0.161 | 0.903 |
| 16 | +5 | 0.005 | −0.073 | 0.337 |
| 17 | +14 | 0.112 | 0.054 | 0.308 |
| 18 | −1 | −0.005 | 0.229 | −0.503 |
| 19 | +0 | −0.034 | −0.288 | 0.337 |
| 20 | −8 | −0.005 | 0.132 | −0.317 |

The largest residuals are 0.24 mV at 27 C, 0.44 mV at −40 C and 0.94 mV at 125 C. From 27 C a sample's residual moved by at most 0.44 mV on cooling to −40 C and by 0.95 mV on heating to 125 C, about 0.01 mV a degree at worst, and 8 of the 20 samples end above 0.5 mV at 125 C. The row trim_drift_residual in that configuration only prints. The drift at the other supplies is not measured.
