# Comparator

The comparator is a dynamic-bias pre-amplifier followed by a regenerative latch and a NAND set-reset latch, after Section 2.2 of the review of latch-type comparators and Sections III and IV of "Design and Performance Analysis of Low Power Comparators for High Speed ADC". The comparator evaluates while `clk` is high and resets while it is low. The decision is held in the set-reset latch until the next evaluation.

| Port | Direction | Function |
| --- | --- | --- |
| inp, inn | in | DAC top plates, common mode 0.94 V |
| clk | in | comparator clock from the logic, high to evaluate |
| trim7 to trim0 | in | offset trim, sign and magnitude: trim7 chooses the side, trim6 to trim0 the magnitude, static during conversion |
| cmp, cmpb | out | held decision, cmp = 1 when inp > inn |
| vdd, vss | supply | |

## Operation

The clock enters through a two-inverter buffer. Its first output, clkn, falls as `clk` rises and releases the latch reset and the Ctail reset. Its second, clkc, rises one gate delay later, turns the precharge devices off and closes the clocked tail switch. While `clk` is low, dip and din are precharged to vdd, Ctail is held at ground and the latch outputs are held low. When clkc rises, the tail switch joins the common source to Ctail. The pair discharges dip and din, and the common-mode current charges Ctail until the pair runs out of Vgs. Falling dip and din turn on the latch's PMOS input devices, and the side that falls faster wins.

Each latch output enters the pre-amplifier through its own inverter (runp, runn). Each inverter gates one of the two stop switches in series with the clocked tail switch, so integration stops two gate delays after either side fires. This bounds the swing at fast corners. The same two inverters drive the set-reset latch as s_n and r_n, which rest high during reset.

Note that the common source floats during reset. Grounding it while dip and din are precharged to vdd would pass the pair's full current for the whole reset phase. It settled near 0.59 V at ss_cold in schematic `signoff sim` runs of comparator_speed while the comparator was designed, and its charge is shared into Ctail when the tail switch closes. Ctail is sized with that charge included.

Each latch reset device is in series with an NMOS gated by its own side's dip or din. An output is therefore cleared only after the precharge has turned its input device off. Without it, the reset devices fought the winning side's input device for the first 0.2 ns of reset while dip was still low (schematic `signoff sim` runs of the first cut).

## Sizes

| Device | Size | Reason |
| --- | --- | --- |
| Input pair (nfet_01v8_lvt) | 4 x 3u/0.45u a side, ABBA over BAAB | offset, see the measured figures |
| Ctail (cap_mim_m3_1) | 9.5u x 9.5u, 186 fF at nominal | decision time at ss, −40 C, 1.62 V with cap low, see below |
| Tail switches (nfet_01v8) | 1.5u/0.15u, three in series | clk, runp and runn each open the tail; 1u saved 17 fJ but took the offset at ff_hot to 4.9 mV (extracted, see the margin attempts) |
| Stop inverters | pfet 0.5u, nfet 0.7u | fast falling edge, also drive the set-reset latch |
| Precharge (pfet_01v8) | 0.42u/0.15u | least drain on dip, reset lasts 62 ns |
| Latch inputs (pfet_01v8_lvt) | 2u/0.42u | offset at ff, 1.62 V, 125 C, where 0.35u gave 5.8 mV (extracted, 6 samples, make crossings); 0.5u was too slow at cap low |
| Latch cross pair | pfet lvt 1u/0.35u, nfet lvt 0.5u/0.3u | regeneration at 1.62 V and −40 C; the longer nfet took 0.5 mV off the offset at ff_hot (schematic, see the margin attempts) |
| Latch reset | two 0.42u nfet in series a side | cleared by clkn high and its own dip or din high |
| Clock buffer | 0.5u/0.42u, then 0.6u/0.42u | clkn to the resets, clkc to the precharge and the tail switch |
| Set-reset latch | minimum devices, nfets stacked | 5 fF logic load; 0.6u devices cost 3 fJ more (extracted, scratch run) |

Ctail is sized for the slowest case, slow transistors at −40 C and 1.62 V with the input common mode at 0.84 V and the capacitors at their low end (the project's corner ss_cold_caplow), where the pair runs out of Vgs soonest and the MIM capacitor is 24% below its value at ss_cold. The common-mode drop of dip and din must reach the latch's trigger there before the tail is full. The 7u capacitor sized at cap high took 3.16 ns at that corner on the schematic (the review's `signoff sim` run of comparator_speed). Scratch ngspice runs of the comparator_speed deck on the extracted netlist, with Ctail or the latch inputs edited in the netlist, gave the following. 9u instead of 8.5u was 0.33 ns faster there and cost 5 fJ at tt, so the capacitor is cheap in energy next to the wiring. The 0.42u latch inputs, chosen for the offset at ff_hot_lowv, cost 0.3 ns there, so Ctail is 9.5u.

## Layout

The core is drawn by `scripts/draw_comparator.py`, which places rectangles on the PDK's layers with klayout.db and writes `build/gds/glosar_comparator.gds`. Run it with `make layout`, and `make layout-plot` to redraw the picture below. The script reads every device's W, L and finger count and Ctail's size from `cells/glosar_comparator.spice`, so the schematic is the one place to change a size. The GDS is never committed. The cell is 12.67 um wide and 37.41 um tall (474.0 um², tail capacitor included).

![Comparator core layout](comparator_layout.png)

From the bottom up the cell holds the following.

| Band | Contents |
| --- | --- |
| Bottom | Ctail, 9.5u x 9.5u MIM, with inp and inn running under it to the bottom edge |
| Input pair | two rows of four fingers a side, ABBA over BAAB, a dummy finger at each end of each row, inside a p+ guard ring |
| Tail band | the three tail switches, the Ctail reset, the clock buffer and the precharge devices; clk enters from the left |
| Latch | input devices, cross-coupled pair, reset devices and the stop inverters, drawn as mirror images about the axis |
| Top | the two halves of the set-reset latch, cmp and cmpb, vdd and vss straps |

Everything that couples to dip and din, outp and outn is mirrored about the vertical axis, and the clock nets run on the axis or in mirrored pairs. The outputs cross once, at the bottom of the latch channel, each on li1 under the other's metal1, with a short vss line between the crossing and clkn.

signoff checks the drawing in both configurations: KLayout's and Magic's DRC, Magic and netgen LVS, and capacitance-only extraction. The extracted netlist, not the schematic, is what every comparator row and the converter and current testbenches simulate. In the CI run that the README's results come from, the extraction gives 47.1 fF of wiring in all. The switching nets carry the following.

| Net | Wiring (fF) | Net | Wiring (fF) |
| --- | --- | --- | --- |
| dip, din | 4.60, 4.60 | outp, outn | 2.42, 2.44 |
| clkn | 3.54 | clkc | 2.11 |
| s_n, r_n | 3.12, 2.99 | cmp, cmpb | 1.84, 1.82 |
| common source | 3.93 | tail | 2.17 |

With the sample mismatch off, the extracted core's offset is 0.03 to 0.07 mV at tt for dvcm −0.1 to +0.1 (`signoff sim signoff/glosar.toml comparator_offset --corner tt --samples 0`).

The planted fault `tests/faults/pair_finger_wrong_drain.patch` is a deliberate slip in the script: one finger of the quad has its drain written as din instead of dip and joined to the din track. The drawing stays DRC-clean, and `signoff run signoff/glosar_comparator.toml` expects LVS to fail on it.

## Measured figures

The extracted figures are from the CI run that the README's results come from (`.ci/run` on a fresh clone, `signoff run signoff/glosar.toml`). Once the core has its layout, `signoff run` simulates the extracted netlist only, so the schematic figures come from `signoff sim signoff/glosar.toml comparator_speed --schematic` and `comparator_offset --schematic` runs of the same design, outside CI. The schematic carries no wire loads. Energy is from the comparator's own supply over the +1 mV cycle (clock rise to the next clock rise), clock buffer included. Decision time is given as +1 mV / −1 mV. In both testbenches each input source is coupled onto a floating node through 1.9 pF, with 70 fF to ground, as the DAC drives its top plate, so kickback stays on the node between clock cycles. The offset search steps at most 50 ps and comparator_speed at most 10 ps. At ff_hot the offsets of three samples came out within 0.03 mV of a 10 ps and a 20 ps run, and at tt, ss_cold and ff_hot the decision times within 0.3 ps and the energies within 0.05 fJ of a 2 ps run (`signoff sim` runs of both testbenches), at a half and a quarter of the time.

| Figure | Corner | Schematic, dvcm −0.1 / 0 / +0.1 | Extracted, dvcm −0.1 / 0 / +0.1 | Limit |
| --- | --- | --- | --- | --- |
| Energy (fJ) | tt | 176 / 189 / 200 | 244 / 258 / 273 | 250 |
| Energy (fJ) | ss_cold | 137 / 150 / 161 | 190 / 205 / 219 | |
| Energy (fJ) | ff_hot | 517 / 530 / 543 | 614 / 629 / 644 | |
| Decision time (ns) | ss_cold | 1.44 / 1.34, 1.18 / 1.13, 1.07 / 1.03 | 2.15 / 1.98, 1.72 / 1.64, 1.56 / 1.50 | 3 |
| Decision time (ns) | ss_cold_caplow | 1.64 / 1.47, 1.26 / 1.19, 1.11 / 1.07 | 2.57 / 2.28, 1.88 / 1.75, 1.63 / 1.56 | 3 (own row) |
| Decision time (ns) | tt | 0.98 / 0.91, 0.83 / 0.79, 0.76 / 0.73 | 1.40 / 1.30, 1.19 / 1.12, 1.08 / 1.02 | |
| Decision time (ns) | ff_hot | 0.76 / 0.72, 0.67 / 0.65, 0.62 / 0.60 | 1.06 / 1.01, 0.94 / 0.90, 0.86 / 0.83 | |
| Lowest dip/din (V) | ss_cold | 0.32 / 0.31 / 0.31 | 0.35 / 0.32 / 0.31 | |
| Lowest dip/din (V) | ff_hot | 0.60 / 0.58 / 0.59 | 0.65 / 0.60 / 0.60 | |
| Decision held 10 ns after clk falls | every corner | yes | yes | |
| Offset sigma, 20 samples (mV) | tt | 3.61 / 3.64 / 3.67 | 3.52 / 3.53 / 3.55 | 5 |
| Offset sigma, 20 samples (mV) | ss_cold | 3.46 / 3.46 / 3.48 | 3.46 / 3.48 / 3.51 | 5 |
| Offset sigma, 20 samples (mV) | ff_hot | 4.14 / 4.17 / 4.21 | 3.91 / 3.89 / 3.90 | 5 |
| Offset sigma, 20 samples (mV) | ff_hot_lowv | 4.24 / 4.28 / 4.33 | 4.07 / 4.07 / 4.10 | 5 (own row) |

The extracted and schematic offsets come from different sample draws, because extraction renumbers the devices. Both meet 5 mV everywhere and miss the 3 mV stretch everywhere. The wiring costs about 73 fJ at tt and 0.9 ns at ss_cold_caplow, and it is why the energy misses its limit.

At ff_hot the comparator draws more than 500 fJ a cycle. Most of it is subthreshold leakage of the low-threshold latch devices through the reset phase. No row bounds the energy at ff_hot.

The energy split by block on the first cut (schematic, tt, dvcm +0.1, a separate supply meter for each block, from `signoff sim` runs while the comparator was designed):

| Block | First cut (fJ) | Attempt 2 of the first cut (fJ) |
| --- | --- | --- |
| Clock buffer | 47 | 31 |
| Pre-amplifier | 154 | 112 |
| Latch | 77 | 50 |
| Output inverters and stop NAND | 45 | |
| Set-reset latch | 38 | 30 |

The same split on the extracted core of the clock buffer beside the tail switches (8.5u Ctail, 0.35u latch inputs, 267 fJ in all), from a scratch ngspice run of the comparator_speed deck with a separate supply source for each block in the extracted netlist, gave 47 fJ for the clock buffer, 93 fJ for the precharge, 63 fJ for the latch, 35 fJ for the set-reset latch and 29 fJ for the stop inverters.

## Input noise

The input-referred noise is a .noise estimate. ngspice has no periodic noise analysis and its devices make no noise in a transient, so the comparator_noise testbench finds the evaluation bias in a transient and then holds a second copy of the comparator there for .noise.

1. One evaluation at +1 mV, driven as in comparator_speed, gives the integration time T from the clock edge until the two latch outputs add up to vdd/2, which is when the winning one is near vdd/2. The testbench reads dip, din, the common source, the inputs and the latch outputs at T/2.
2. The second copy has its clock at vdd and its inputs on ideal sources at the mid-integration common mode. Dip, din, the common source and the latch outputs are tied to sources at their mid-integration levels through 1 kH inductors. At the operating point the inductors carry the pair's current, which the discharge of dip and din supplies in the transient, and in the noise band they leave each node its own impedance.
3. .noise runs from the differential input source to dip − din, from 1 kHz to 50 GHz on the sparse solver, because KLU breaks .noise. The pair's noise current integrates on dip and din over T as its signal current does, so the input-referred density is weighted by |sinc(πfT)|², a noise bandwidth of 1/(2T), and integrated. The printed figure is noise_uv, with integration_ns beside it.

The estimate leaves out the latch's own noise while it regenerates, and it takes the bias at T/2 for the whole window although the pair's current falls as Ctail fills. In a scratch run of the same deck with ngspice's summary per device (ss_cold, dvcm 0), each of the eight input-pair fingers gave 12.5% of the output noise, and no other device more than 0.01%. The input-referred density there is white at 7.7 nV/√Hz above about 1 MHz, and flicker noise below that adds about 1% to the integrated figure.

The figures below come from the extracted core, with `signoff sim signoff/glosar.toml comparator_noise --corner CORNER -j 2` at each corner. The row comp_noise holds them to 500 µV at every corner for dvcm −0.1, 0 and +0.1. The CI run that the README's results come from gave the same figures to the last digit shown.

| Corner | Noise, .noise estimate (µV), dvcm −0.1 / 0 / +0.1 | T (ns), dvcm −0.1 / 0 / +0.1 |
| --- | --- | --- |
| tt | 246 / 235 / 231 | 0.93 / 0.74 / 0.64 |
| ss_cold | 179 / 168 / 163 | 1.43 / 1.04 / 0.88 |
| ff_hot | 345 / 334 / 330 | 0.66 / 0.56 / 0.50 |
| ss_cold_caplow | 190 / 172 / 163 | 1.77 / 1.18 / 0.95 |
| ff_hot_lowv | 339 / 333 / 334 | 0.75 / 0.66 / 0.61 |

The noise is largest at fast transistors and 125 C, where the thermal noise is highest and the early stop gives the shortest window. The schematic, which carries no wire loads and decides sooner, gives 280 / 272 / 267 µV at tt (`--schematic`).

## Offset trim

The trim is the subcircuit glosar_trim inside the comparator. It is not drawn yet, so every figure in this section comes from the schematic. Each of the eight trim inputs enters through a minimum inverter. For each magnitude bit and each side a NOR gate and an inverter drive a select line, which is low when the bit is set and the sign chooses that side. A code of sign 0 adds capacitance to dip and moves the offset positive, a code of sign 1 adds it to din and moves it negative. Both zero codes leave every select line high, so nothing is switched in.

Each trim capacitor is an nfet whose gate is dip or din and whose source and drain are its select line. With the line low, the channel adds the gate capacitance to dip or din for as long as they stay above a threshold. With the line high, only the overlap and the depletion capacitance remain, and that residue is the trim's cost at code zero. The same devices stand on din as on dip, mirrored.

| Bit | Device on the chosen side | Device on the other side |
| --- | --- | --- |
| 6 | 1.65u/0.5u | |
| 5 | 0.82u/0.5u | |
| 4 | 0.42u/0.5u | |
| 3 | two 0.42u/0.15u | |
| 2 | 0.42u/0.15u | |
| 1 | 0.63u/0.15u | 0.42u/0.15u |
| 0 | 0.52u/0.15u | 0.42u/0.15u |

A minimum device moves the offset by about 1.5 mV at ff_hot_lowv, four times the step, so bits 0 and 1 switch a wider device in on the chosen side and a minimum one on the other, and only the difference in width acts. Bits 4 to 6 are sized below twice the bit beneath them, because a code's capacitance on one side moves the offset less than the sum of its bits (by 8% at code 31 and 10% at code 63 at ff_hot_lowv, dvcm +0.1).

Each select line ends in an inverter so that it is held by one device whatever the sign. With NAND gates in that place the unselected side's lines were held high by two devices and the chosen side's by one, and the sign alone moved the offset by 0.1 mV (−0.05 mV at code +0 and +0.05 mV at code −0, ff_hot_lowv, dvcm +0.1, a scratch run of the trim bench).

### Trim bench

comparator_trim measures, in one ngspice run at one corner and dvcm, the offset at code zero, at each magnitude bit alone on each side, at 31 and 63 on each side and at ±127. Each offset is a bisection of the differential input as in comparator_offset, read from the second evaluation of a transient, to 0.03 mV. The code is changed between transients by altering the trim sources, without a reset. Each bisection starts at the offset that the codes measured before predict, the negative side from the positive one, and a result at the edge of its window moves the window to that edge and doubles it, at most three times. The evaluation phase is cut to 10 ns and the reset keeps its 62.4 ns, so that a transient costs half as much. The code-zero offset agrees with comparator_offset's within 0.03 mV at every corner and dvcm (`signoff sim signoff/glosar.toml comparator_offset --corner tt,ss_cold,ff_hot,ss_cold_caplow,ff_hot_lowv --schematic --samples 0 --at dvcm=-0.1,0,0.1 -j 2`). One run takes 2.1 CPU-minutes at ss_cold_caplow, dvcm −0.1, and about 2.5 at ff_hot_lowv.

`python3 -m glosar.trim` reads the run's log and prints the figures below. It fails when a code is missing or was lost outside its window.

| Figure | Meaning |
| --- | --- |
| step_mv | largest of the 254 steps between neighbouring codes from −127 to +127 |
| range_mv | smaller of the shifts of +127 and −127 from code zero, negative if the trim acts the wrong way |
| nonmonotonic | count of steps that move the wrong way or by more than twice the median step |
| median_step_mv | median of the 254 steps |
| zero_offset_mv | offset at code zero |

A step whose lowest changing bit is 5 or 6 is the measured difference of 31 and 32 or of 63 and 64. The others are taken from the bits measured alone, as the bit's weight less the weights of the bits below it. The figures of the ss_cold_caplow, dvcm −0.1 run below were checked by hand against its printed offsets.

### Candidates

Two trims were compared in a first cut. The capacitive one is the design above. The current one placed lvt devices beside each side of the input pair, gate on inp or inn and source on the common source, with each bit's drain switched onto dip or din. A capacitor on dip moves the offset by 3.7 mV/fF at ss_cold_caplow, dvcm −0.1, and by 5.4 mV/fF at ff_hot, dvcm +0.1, so the step needs about 0.07 fF and the range about 6 fF (scratch runs of the comparator_offset deck with an ideal capacitor added on dip). The current trim was stopped at its largest units, because a unit moves the offset by its drain capacitance on dip as well as by its current, and the two act against each other.

| Unit on the dip side, schematic | tt, +0.1 | ff_hot, +0.1 | ff_hot_lowv, +0.1 | ss_cold_caplow, −0.1 |
| --- | --- | --- | --- | --- |
| 2.6u/0.45u lvt, drain on dip (mV) | −2.98 | −4.44 | −3.92 | −1.34 |
| 1.3u/0.45u lvt, drain on dip (mV) | −1.08 | −2.55 | −2.29 | +0.24 |
| 0.42u/0.15u switch, off (mV) | +1.55 | +1.47 | +1.38 | +1.22 |

The two units hold no ratio across corners, and the smaller one turns the wrong way at ss_cold_caplow. The binary units would also load each input with about as much gate area again as the pair's 5.4 µm², and seven switches a side would leave about 2 fF on dip and din. The capacitive trim is therefore kept. The table comes from scratch runs of the comparator_offset deck at code zero with the one device added.

### Measured figures

The figures below come from `signoff sim signoff/glosar.toml comparator_trim --corner tt,ss_cold,ff_hot,ss_cold_caplow,ff_hot_lowv --schematic -j 2`.

| Corner | step_mv, dvcm −0.1 / 0 / +0.1 | range_mv | nonmonotonic | median step (mV) |
| --- | --- | --- | --- | --- |
| tt | 0.34 / 0.34 / 0.33 | 24.2 / 26.1 / 28.0 | 0 / 0 / 0 | 0.24 / 0.27 / 0.29 |
| ss_cold | 0.47 / 0.48 / 0.50 | 19.9 / 21.7 / 23.3 | 6 / 6 / 4 | 0.21 / 0.22 / 0.23 |
| ff_hot | 0.37 / 0.36 / 0.44 | 25.9 / 27.9 / 29.7 | 2 / 2 / 2 | 0.27 / 0.28 / 0.30 |
| ss_cold_caplow | 0.49 / 0.50 / 0.50 | 19.3 / 20.9 / 22.5 | 2 / 6 / 3 | 0.21 / 0.22 / 0.24 |
| ff_hot_lowv | 0.31 / 0.37 / 0.35 | 24.0 / 25.4 / 26.7 | 2 / 2 / 2 | 0.24 / 0.26 / 0.27 |

The step and the range are met at every corner, the range by 7% at ss_cold_caplow, dvcm −0.1. The trim is monotonic at tt alone. At ss_cold and ss_cold_caplow the steps from 31 to 32 and from 63 to 64 reach 0.42 to 0.50 mV, more than twice the median, and at ff_hot and ff_hot_lowv the step from 63 to 64 goes the wrong way, by 0.17 mV at dvcm −0.1 to 0.58 mV at dvcm +0.1. Measured alone, bit 5 weighs 1.83 times bit 4 at ff_hot_lowv, dvcm +0.1 and 1.94 times at ss_cold_caplow, dvcm −0.1, and bit 6 weighs 3.29 and 3.63 times. The offset is not linear in the added capacitance, its curvature follows the corner, and the short devices of the lower bits do not track the 0.5u devices of the upper ones. Bit 6 must stay within one step of the bits below, 1.6% of its weight, and its error moves by about 1.1 mV between ff_hot and ss_cold_caplow, so no single sizing of this first cut meets trim_monotonic at every corner. The charge trim at the top plates acts on the input, linearly and with no load on dip and din, and is the better path.

The bench takes the lower bits' steps from their weights at code zero. Near the largest codes the bits 0 and 1 act less, because dip or din already carries several femtofarads more than the other side. With an 18 mV offset applied at tt, codes +78 to +81 left −0.42, −0.50, +0.28 and +0.21 mV (`signoff sim signoff/glosar.toml trim_drift --corner tt --schematic --at search=0 --at code=78,79,80,81`), so bit 0 moves the wrong way there, and the bench does not see it.

### Cost

| Figure, schematic | Before the trim | Code zero | Codes −127 / +127 | Limit |
| --- | --- | --- | --- | --- |
| Energy, tt, dvcm +0.1 (fJ) | 199.8 | 208.5 | 217.6 / 217.0 | 250 |
| Decision, tt, dvcm +0.1 (ns) | 0.76 / 0.73 | 0.86 / 0.82 | 0.97 / 0.98, 0.97 / 0.90 | |
| Decision, ss_cold_caplow, dvcm −0.1 (ns) | 1.64 / 1.47 | 2.38 / 2.06 | 3.54 / 3.04, 3.55 / 2.89 | 3 |
| Trip point of the largest codes (mV) | | | −27.3 / +27.3 at tt, +0.1; −18.6 / +18.6 at ss_cold_caplow, −0.1 | |

Decision times are given as +1 mV / −1 mV about the trip point. The columns come from `signoff sim signoff/glosar.toml comparator_speed --corner tt,ss_cold_caplow --schematic -j 2` before and after the trim was added. The speed testbench gives the same figures to the printed digit with trim = 0 as it did before it had the parameter, on the same schematic.

The residue of the switched-off devices costs 8.7 fJ at tt and 0.74 ns at ss_cold_caplow for the +1 mV step. The decision time is the binding cost, because Ctail is sized to let dip and din fall just past the latch's trigger at ss_cold_caplow, and each femtofarad more on them takes that fall closer to the trigger. At the largest codes the row comp_decision_time_trim fails on the schematic already, and the extracted core decides 0.9 ns later than the schematic. At ss_cold, ff_hot and ff_hot_lowv the largest codes decide within 2.51 ns, the slowest at ss_cold, dvcm −0.1, and hold their decision (`signoff sim signoff/glosar.toml comparator_speed --corner ss_cold,ff_hot,ff_hot_lowv --schematic --at trim=-127,127 --at dvcm=-0.1,0.1 -j 2`).

At code zero the decision is still held 10 ns after the clock falls at every corner and dvcm (`signoff sim signoff/glosar.toml comparator_speed --corner tt,ss_cold,ff_hot,ss_cold_caplow,ff_hot_lowv --schematic --at trim=0 -j 2`), and the noise, a .noise estimate, is at most 370 µV, at ff_hot, dvcm −0.1 (`signoff sim signoff/glosar.toml comparator_noise --corner tt,ss_cold,ff_hot,ss_cold_caplow,ff_hot_lowv --schematic -j 2`). At tt it fell from 280 / 272 / 267 µV to 264 / 256 / 250 µV, because dip and din integrate longer.

Offset sigma at code zero, 20 samples at ff_hot_lowv (`signoff sim signoff/glosar.toml comparator_offset --corner ff_hot_lowv --schematic --samples 20 -j 2`), dvcm −0.1 / 0 / +0.1: 4.26 / 4.30 / 4.36 mV before the trim was added and 4.50 / 4.51 / 4.54 mV with it at code zero. The offset row holds 5 mV on the extracted core, where the drawn core without the trim gave 4.07 to 4.10 mV.

### Drift over temperature

`make trim-drift` finds, on the tt process at 1.8 V and 27 C, the code that cancels an 18 mV offset applied at the input, by the calibration's own search, and holds it at −40 C and 125 C. It records the residual offsets in runs/trim_drift.txt. On the schematic the code is +79, and the residual is −0.50 mV at 27 C, −1.69 mV at −40 C and +0.07 mV at 125 C.

## Margin attempts

The comparator was first brought to about 10% margin on the schematic, with wire-load capacitors raised to what the floorplan was expected to extract (33 fF in all, 3 fF on dip and din, 5 fF on clkn). Each attempt was measured with comparator_speed and comparator_offset in `signoff sim` runs. Energy is at tt, dvcm +0.1, decision time the slower sign at ss_cold_caplow, dvcm −0.1, and offset the sigma of 20 samples at ff_hot, dvcm +0.1. The targets were 225 fJ, 2.7 ns and 4.0 mV.

| Attempt | Change | Energy (fJ) | Decision, cap low (ns) | Offset (mV) |
| --- | --- | --- | --- | --- |
| Landed design | old wire estimates, 2 x 3.5u pair, 7u Ctail | 239 | 3.16 | 4.84 |
| 1 | raised wire estimates, quad pair 4 x 3u/0.45u a side | 272 | 8.87 | not run |
| 1 | as 1 with a 9u Ctail | 299 | 3.11 | not run |
| 2 | clock phases from the top buffer (clkn resets, clkc releases), latch inputs 2u/0.35u, 8.5u Ctail | 268 | 2.73 | not run |
| 3 | pair sources shared, tail switches 1.5u, smaller clkc driver | 255 | 2.67 | 4.85 |
| 3 | as 3 with cross-coupled nfets 0.5u/0.3u | 261 | 2.69 | 4.38 |

Attempt 3 with the longer nfets was drawn. Its energy stayed 36 fJ above the target on the schematic.

The drawn core was then measured on its extracted netlist with `signoff sim signoff/glosar.toml comparator_speed` and `comparator_offset` in the same way.

| Drawing | Wiring (fF) | Energy (fJ) | Decision, cap low (ns) | Offset (mV) |
| --- | --- | --- | --- | --- |
| Compact rows, clkc and clkn risers on opposite sides | 39 | not measured | never decided at +1 mV | systematic 2.1 to 2.7 at tt |
| Mirrored about the axis, clock buffer at the top | 46 | 287 | 3.17 | 3.78 at its worst corner |
| Clock buffer beside the tail switches, short outputs' crossing | 47 | 266 | 2.81 | not run |
| As above with a 9u Ctail and minimum set-reset latch devices | 47 | 267 | 2.55 | 4.09 |
| As above with 2u/0.42u latch inputs and a 9.5u Ctail | 47 | 273 | 2.57 | 4.09, ff_hot_lowv included |

Removing every wire capacitance from the mirrored drawing's extracted netlist, in a scratch ngspice run of the comparator_speed deck, gave 197 fJ and 1.72 ns, so the devices meet every target and the wiring is the whole gap. The last drawing was also tried with a 9.5u Ctail and 1u tail switches (255 fJ, offset 4.93 mV), and with 0.15u cross-coupled nfets as well (248 fJ, offset 6.03 mV). Both trade the offset for energy. The crossing run then found 5.8 mV at fast transistors, 125 C and 1.62 V (6 samples) with the 0.35u latch inputs, and 0.42u brought it to 4.1 mV (20 samples). The last row is the design, and the energy row stays open at 273 fJ against its limit of 250 fJ.

## Energy attempts on the first cut

Each attempt was measured with comparator_speed at tt for the three dvcm. Decision time is the slower sign at ss_cold, dvcm -0.1.

| Attempt | Change | Energy -0.1 / 0 / +0.1 (fJ) | Decision (ns) | Offset sigma (mV) |
| --- | --- | --- | --- | --- |
| First cut | | 329 / 344 / 360 | 2.24 | 4.89, 6 samples, tt |
| 1 | Latch inputs 1u/0.35u, Ctail 80 fF, stop taken from the latch outputs through one inverter and three series tail switches, stop NAND removed, smaller clock, precharge and set-reset devices | 230 / 241 / 255 | 2.26 | |
| 2 | Stop inverters also drive the set-reset latch, latch reset gated by dip and din | 206 / 214 / 223 | 2.30 | 4.63 tt, 4.43 ss_cold -0.1, 5.56 ff_hot +0.1, 20 samples each |
| 3 | Latch inputs back to 2u/0.5u and Ctail back to 102 fF, the rest as attempt 2 | 218 / 228 / 239 | 2.18 | 4.84 ff_hot +0.1, 20 samples |

## Design failures

The figures in these notes come from `signoff sim` runs of comparator_speed and comparator_offset made while the comparator was designed, on the schematic until the core was drawn and on its extracted netlist after.

- The common source was first grounded during reset. With dip and din at vdd this passes the pair's full current for the whole 62.5 ns reset phase. The common source now floats during reset.
- Isolation switches between the pair drains and dip/din were tried to allow a grounded common source. The pair then sits in triode with its full channel charge, which pulled dip and din down by more than 1 V within 100 ps of the clock edge and left almost no gain. The switches were removed.
- The first latch used regular-threshold PMOS devices for both the input and the cross-coupled pair. The two thresholds in series meant the latch fired only after dip fell about 1.1 V at ss_cold, and decisions took 6.8 ns. The PMOS devices and the cross-coupled NMOS devices are now low-threshold.
- Inline comments written with `*` were read as extra nodes. Comments beside a device use `$`.
- With the minimum precharge device, dip took 0.25 ns to recover at tt while the latch reset devices were already on. The winning side then conducted from vdd into its reset device, which cost about 15 fC a cycle. A weak 0.42u/3u pull-up in the latch's clock inverter delayed the reset, but its gate added about 10 fF to the clock buffer's load, which ate most of the saving. The reset path is now gated by dip and din instead.
- With 1u/0.35u latch inputs the offset sigma at ff_hot, dvcm +0.1 was 5.56 mV, because the early stop leaves the least pre-amplifier gain there and the smaller inputs match worse. The 2u/0.5u inputs and the 102 fF Ctail were restored.
- The 7u Ctail was sized at cap high, which comes with ss_cold. At slow transistors, −40 C and 1.62 V with cap low it is 24% smaller, and the decision took 3.16 ns there, then 6.78 ns once the wire estimates were raised. Ctail is now sized at that crossing, which is kept as the corner ss_cold_caplow with its own row.
- The first drawing of the core, made for the earlier topology with its clock inverters spread over the cell, extracted 106 fF of wiring. It decided in 6.9 ns at ss_cold and took 430 to 450 fJ at tt. The core was redrawn in abutted rows with the clock buffer inside it.
- In the compact redraw the clkc riser ran on the dip side and the clkn riser on the din side. The unequal clock coupling gave 2.1 to 2.7 mV of systematic offset, so the comparator never flipped at +1 mV. Every net that couples to dip, din, outp or outn is now mirrored about the axis.
- Later, clkn passed 0.035 fF closer to outn than to outp near the outputs' crossing, which alone gave about 0.4 mV of offset. A short vss line now separates them.
- The first noise testbench held its second copy at fixed levels through the inductors during the transient as well. At ss_cold, dvcm −0.1 the transient stopped at its first step with a time step too small on that copy's outn. The copy is now unpowered, with every level at 0 V, until the transient is over.
- The raised wire estimates (33 fF) fell short of the extraction (47 fF), and couplings between two switching nets cost more than the same capacitance to ground. The 10% energy margin on the schematic was gone once the core was drawn.
- With 2u/0.35u latch inputs the crossing at fast transistors, 125 C and 1.62 V gave an offset sigma of 5.8 mV (6 samples), because the early stop leaves the least pre-amplifier gain there and the short latch inputs match worst. The inputs are now 0.42u long, and that crossing is kept as the corner ff_hot_lowv with its own offset row.
