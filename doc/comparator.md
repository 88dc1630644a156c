# Comparator

The comparator is a dynamic-bias pre-amplifier followed by a regenerative latch and a NAND set-reset latch, after Section 2.2 of the review of latch-type comparators and Sections III and IV of "Design and Performance Analysis of Low Power Comparators for High Speed ADC". The comparator evaluates while `clk` is high and resets while it is low. The decision is held in the set-reset latch until the next evaluation.

| Port | Direction | Function |
| --- | --- | --- |
| inp, inn | in | DAC top plates, common mode 0.94 V |
| clk | in | comparator clock from the logic, high to evaluate |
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
| Ctail (cap_mim_m3_1) | 10.4u x 10.4u, 222 fF at nominal | decision time at ss, −40 C, 1.62 V with cap low, see below |
| Tail switches (nfet_01v8_lvt) | 0.8u/0.15u, three in series | clk, runp and runn each open the tail. Their series resistance slows Ctail's charging, so less charge flows in the stop's own delay: 0.8u drew 8 fJ less than 1u at tt on the redrawn core, and a 10.4u Ctail buys the decision time back. They also set the gain where the stop comes early, and 0.6u took the offset at ff_hot_lowv to 4.5 mV (20 samples) |
| Stop inverters | pfet 0.42u, nfet 0.5u | falling edge stops the tail and drives the set-reset latch; 0.5u and 0.7u cost 4 fJ more at tt |
| Precharge (pfet_01v8) | 0.42u/0.15u | least drain on dip, reset lasts 62 ns |
| Latch inputs (pfet_01v8_lvt) | 2u/0.42u | offset at ff, 1.62 V, 125 C, where 0.35u gave 5.8 mV (extracted, 6 samples, make crossings); 0.5u was too slow at cap low |
| Latch cross pair | pfet lvt 0.8u/0.35u, nfet lvt 0.42u/0.3u | regeneration at 1.62 V and −40 C with light outputs. 0.8u pfets saved 3.3 fJ at the same decision time, and 0.6u took the offset at ff_hot_lowv to 5.0 mV. The 0.3u nfet length took 0.5 mV off the offset at ff_hot (schematic, see the margin attempts) |
| Latch reset | two 0.42u nfet in series a side | cleared by clkn high and its own dip or din high |
| Clock buffer | minimum devices in both inverters | clkn to the resets, clkc to the precharge and the tail switch. Minimum pfets saved 1.4 fJ over 0.5u and 0.6u |
| Set-reset latch | minimum devices, nfets stacked | 5 fF logic load; 0.6u devices cost 3 fJ more (extracted, scratch run) |

Ctail is sized for the slowest case, slow transistors at −40 C and 1.62 V with the input common mode at 0.84 V and the capacitors at their low end (the project's corner ss_cold_caplow), where the pair runs out of Vgs soonest and the MIM capacitor is 24% below its value at ss_cold. The common-mode drop of dip and din must reach the latch's trigger there before the tail is full. The 7u capacitor sized at cap high took 3.16 ns at that corner on the schematic (the review's `signoff sim` run of comparator_speed). Scratch ngspice runs of the comparator_speed deck on the extracted netlist, with Ctail or the latch inputs edited in the netlist, gave the following. 9u instead of 8.5u was 0.33 ns faster there and cost 5 fJ at tt, so the capacitor is cheap in energy next to the wiring. The 0.42u latch inputs, chosen for the offset at ff_hot_lowv, cost 0.3 ns there, so Ctail was 9.5u on the first floorplan. The redrawn core, with 0.8u tail switches, needs 10.4u for a decision within 2.7 ns there.

## Layout

The core is drawn by `scripts/draw_comparator.py`, which places rectangles on the PDK's layers with klayout.db and writes `build/gds/glosar_comparator.gds`. Run it with `make layout`, and `make layout-plot` to redraw the picture below. The script reads every device's W, L and finger count and Ctail's size from `cells/glosar_comparator.spice`, so the schematic is the one place to change a size. The GDS is never committed. The cell is 10.80 um wide and 40.21 um tall (434.3 um², tail capacitor included).

![Comparator core layout](comparator_layout.png)

From the bottom up the cell holds the following.

| Band | Contents |
| --- | --- |
| Bottom | Ctail, 10.4u x 10.4u MIM, with inp and inn running under it to the bottom edge |
| Input pair | two rows of four fingers a side, ABBA over BAAB, a dummy finger at each end of each row, inside a p+ guard ring |
| Latch | right above the ring on a vdd rail of its own: the input devices and the cross-coupled pfets, then the cross-coupled nfets and the reset chains, drawn as mirror images about the axis |
| Stop band | the three tail switches and the Ctail reset on the axis, the stop inverters either side, and the precharge devices facing the clocked tail switch |
| Clock | the two clock inverters on the axis in rows of their own; clk enters from the left |
| Top | the two halves of the set-reset latch, cmp and cmpb, vdd and vss straps |

This is the second floorplan. The first put the tail switches, the clock buffer and the precharge devices in a band right above the ring and the stop inverters at the outer ends of the latch rows, so dip and din climbed past that band to the latch, and s_n and r_n ran from the top of the latch down to the tail switches and up again to the set-reset latch. Now dip and din rise from the quad straight into the latch channel, the latch outputs reach the stop inverters one row up, and the stop inverters, the stop switches of the tail and the precharge devices share one channel. The common source climbs on the axis through the latch to the tail switches, and the tail runs down the axis on metal4 to Ctail.

Everything that couples to dip and din, outp and outn is mirrored about the vertical axis, and the clock nets run on the axis or in mirrored pairs. The outputs cross once in the latch channel, each on li1 under the other's metal1, and step out to their stop inverters a level above the crossing.

signoff checks the drawing in both configurations: KLayout's and Magic's DRC, Magic and netgen LVS, and capacitance-only extraction. The extracted netlist, not the schematic, is what every comparator row and the converter and current testbenches simulate. The extraction gives 49.8 fF of wiring in all (`make energy-split`, `runs/energy_split.txt`). The switching nets carry the following.

| Net | First floorplan (fF) | Now (fF) |
| --- | --- | --- |
| dip, din | 4.56, 4.56 | 4.92, 4.97 |
| outp, outn | 2.42, 2.44 | 2.70, 2.70 |
| clkn | 3.57 | 3.27 |
| clkc | 2.11 | 2.03 |
| s_n, r_n | 3.07, 2.95 | 2.19, 2.16 |
| cmp, cmpb | 1.84, 1.82 | 1.42, 1.43 |
| common source | 3.91 | 5.05 |
| tail | 2.14 | 2.85 |

With the sample mismatch off, the extracted core's offset is −0.015 mV at tt, dvcm 0 (`signoff sim signoff/glosar.toml comparator_offset --corner tt --samples 0`).

The planted fault `tests/faults/pair_finger_wrong_drain.patch` is a deliberate slip in the script: one finger of the quad has its drain written as din instead of dip and joined to the din track. The drawing stays DRC-clean, and `signoff run signoff/glosar_comparator.toml` expects LVS to fail on it.

## Measured figures

The extracted figures are from the CI run that the README's results come from (`.ci/run` on a fresh clone, `signoff run signoff/glosar.toml`). Once the core has its layout, `signoff run` simulates the extracted netlist only, so the schematic figures come from `signoff sim signoff/glosar.toml comparator_speed --schematic` and `comparator_offset --schematic` runs of the same design, outside CI. The schematic carries no wire loads. Energy is from the comparator's own supply over the +1 mV cycle (clock rise to the next clock rise), clock buffer included. Decision time is given as +1 mV / −1 mV. In both testbenches each input source is coupled onto a floating node through 1.9 pF, with 70 fF to ground, as the DAC drives its top plate, so kickback stays on the node between clock cycles. The offset search steps at most 50 ps and comparator_speed at most 10 ps. At ff_hot the offsets of three samples came out within 0.03 mV of a 10 ps and a 20 ps run, and at tt, ss_cold and ff_hot the decision times within 0.3 ps and the energies within 0.05 fJ of a 2 ps run (`signoff sim` runs of both testbenches), at a half and a quarter of the time.

| Figure | Corner | Schematic, dvcm −0.1 / 0 / +0.1 | Extracted, dvcm −0.1 / 0 / +0.1 | Limit |
| --- | --- | --- | --- | --- |
| Energy (fJ) | tt | 157 / 166 / 174 | 224 / 234 / 244 | 250 |
| Energy (fJ) | ss_cold | 124 / 134 / 142 | 177 / 188 / 200 | |
| Energy (fJ) | ff_hot | 469 / 479 / 488 | 567 / 577 / 586 | |
| Decision time (ns) | ss_cold | 1.60 / 1.49, 1.33 / 1.27, 1.20 / 1.16 | 2.38 / 2.25, 1.96 / 1.88, 1.77 / 1.72 | 3 |
| Decision time (ns) | ss_cold_caplow | 1.74 / 1.59, 1.40 / 1.32, 1.24 / 1.18 | 2.66 / 2.49, 2.09 / 1.97, 1.84 / 1.77 | 3 (own row) |
| Decision time (ns) | tt | 1.09 / 1.02, 0.94 / 0.89, 0.86 / 0.82 | 1.57 / 1.49, 1.35 / 1.28, 1.23 / 1.18 | |
| Decision time (ns) | ff_hot | 0.83 / 0.80, 0.75 / 0.72, 0.69 / 0.67 | 1.18 / 1.13, 1.05 / 1.02, 0.97 / 0.94 | |
| Lowest dip/din (V) | ss_cold | 0.34 / 0.34 / 0.35 | 0.36 / 0.34 / 0.33 | |
| Lowest dip/din (V) | ff_hot | 0.68 / 0.65 / 0.65 | 0.74 / 0.66 / 0.65 | |
| Decision held 10 ns after clk falls | every corner | yes | yes | |
| Offset sigma, 20 samples (mV) | tt | 2.68 / 2.70 / 2.70 | 2.61 / 2.61 / 2.62 | 5 |
| Offset sigma, 20 samples (mV) | ss_cold | 2.88 / 2.89 / 2.90 | 2.66 / 2.68 / 2.71 | 5 |
| Offset sigma, 20 samples (mV) | ff_hot | 2.26 / 2.28 / 2.26 | 2.91 / 2.86 / 2.84 | 5 |
| Offset sigma, 20 samples (mV) | ss_cold_caplow | 2.87 / 2.89 / 2.89 | 2.65 / 2.67 / 2.70 | |
| Offset sigma, 20 samples (mV) | ff_hot_lowv | 2.22 / 2.23 / 2.23 | 3.07 / 3.04 / 3.02 | 5 (own row) |

The extracted and schematic offsets come from different sample draws, because extraction numbers the devices in its own order, and any change of size can reorder them. A 20-sample sigma scatters by about 16%, and CI's draw reads low: over 60 samples at ff_hot_lowv, dvcm −0.1, this design reads 4.42 mV against the 3.07 mV of its 20 (`signoff sim signoff/glosar.toml comparator_offset --corner ff_hot_lowv --at dvcm=-0.1 --samples 60`, extracted), and a near-equal one with a 10.25u Ctail 4.08 mV. The 5 mV row holds, with less margin than the 20-sample figures suggest, and the 3 mV stretch is not met. The extracted offsets at ss_cold_caplow, which no row covers, come from `signoff sim signoff/glosar.toml comparator_offset --corner ss_cold_caplow --samples 20`. The wiring costs about 78 fJ at tt (`runs/energy_split.txt`), and the schematic without it draws 174 fJ.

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

The figures below come from the extracted core in the CI run that the README's results come from (`signoff run signoff/glosar.toml`). The row comp_noise holds them to 500 µV at every corner for dvcm −0.1, 0 and +0.1.

| Corner | Noise, .noise estimate (µV), dvcm −0.1 / 0 / +0.1 | T (ns), dvcm −0.1 / 0 / +0.1 |
| --- | --- | --- |
| tt | 241 / 234 / 231 | 1.09 / 0.90 / 0.79 |
| ss_cold | 174 / 168 / 165 | 1.66 / 1.28 / 1.09 |
| ff_hot | 345 / 338 / 335 | 0.76 / 0.67 / 0.61 |
| ss_cold_caplow | 179 / 169 / 165 | 1.90 / 1.39 / 1.16 |
| ff_hot_lowv | 345 / 340 / 340 | 0.88 / 0.78 / 0.72 |

The noise is largest at fast transistors and 125 C, where the thermal noise is highest and the early stop gives the shortest window. The schematic, which carries no wire loads and decides sooner, gives 279 / 274 / 271 µV at tt (`signoff sim signoff/glosar.toml comparator_noise --schematic --corner tt`).

## Energy on the drawn core

The energy row is judged at tt, dvcm +0.1, on the extracted core. `make energy-split` runs comparator_speed there and then the same deck with a 0 V meter on each block's supply, and lists the wiring of every net with the energy it costs (vdd × C × the swing across each capacitor, half to each net where both switch). Its records are `runs/energy_split_first_drawing.txt` for the first drawing, `runs/energy_split_first_floorplan.txt` for the last design on the first floorplan, and `runs/energy_split.txt` for the design as it stands. The wiring figures overlap the block figures, because each wire is charged by the block that drives it.

| Block | First drawing (fJ) | First floorplan, last (fJ) | Now (fJ) |
| --- | --- | --- | --- |
| Clock buffer | 46.8 | 44.9 | 41.0 |
| Precharge of dip and din | 105.1 | 97.8 | 98.1 |
| Latch | 61.7 | 58.8 | 55.7 |
| Stop inverters | 26.3 | 21.8 | 18.6 |
| Set-reset latch | 32.1 | 32.1 | 30.2 |
| Wiring to vdd | 0.9 | 0.9 | 0.7 |
| Total | 272.7 | 256.2 | 244.3 |

| Net | First drawing: wiring (fF), energy (fJ) | First floorplan, last | Now |
| --- | --- | --- | --- |
| clkn | 3.54, 11.3 | 3.57, 11.4 | 3.27, 10.0 |
| dip, din | 4.60, 10.2 and 10.0 | 4.56, 9.8 and 9.7 | 4.92, 10.6 and 4.97, 10.5 |
| s_n | 3.12, 10.1 | 3.07, 9.9 | 2.19, 7.0 |
| clkc | 2.11, 7.2 | 2.11, 7.2 | 2.03, 6.8 |
| outp | 2.42, 6.9 | 2.42, 6.9 | 2.70, 7.8 |
| cmp, cmpb | 1.84, 6.1 each | 1.84, 6.1 each | 1.42, 4.7 and 1.43, 4.8 |
| common source | 3.93, 4.6 | 3.91, 4.5 | 5.05, 5.9 |
| outn | 2.44, 4.3 | 2.44, 4.2 | 2.70, 4.6 |

The precharge energy is vdd·Ctail·Vtail, since every coulomb that dip and din lose ends on Ctail and leaves through its reset switch. A scratch ngspice run of the comparator_speed deck on the first drawing's extracted netlist, with the inner nodes saved, shows how Vtail builds up at tt, dvcm +0.1. The common source floats near 0.90 V through the reset phase and drops its charge onto Ctail as the clock rises, which takes the tail to 0.08 V before dip and din have moved. dip and din then fall from 1.9 V (the precharge devices' gate feedthrough) to 1.0 V in 0.3 ns, and only then do the latch outputs begin to rise, with the tail at 0.23 V. The stop inverters fire 0.35 ns later, at 0.30 V. About a quarter of the precharge energy is therefore the common source's reset charge, half is the charge that takes dip and din down to the latch's firing level, and a quarter is spent while the latch regenerates. The early cut-off can only act on the last quarter.

### Swing and load, on the first drawing

Each change below was made in the first drawing's extracted netlist and run with the comparator_speed deck in scratch ngspice runs at tt, dvcm +0.1 (energy) and at ss_cold_caplow, dvcm −0.1 (decision time, the slower sign). The offset of these netlist edits was not run. The scratch limits were 2.7 ns and an offset sigma of 4.3 mV at ff_hot_lowv.

| Change | Energy (fJ) | Decision, cap low (ns) |
| --- | --- | --- |
| None (the first drawing) | 272.7 | 2.57 |
| Every wire capacitance removed | 201.4 | 1.64 |
| Wiring of dip and din removed | 263.1 | 2.04 |
| Wiring of outp and outn removed | 246.9 | 2.27 |
| Wiring of s_n and r_n removed | 253.2 | 2.40 |
| Wiring of clkn and clkc removed | 250.2 | 2.44 |
| Wiring of cmp and cmpb removed | 263.2 | 2.51 |
| Latch input pfets halved to 1u | 274.3 | 2.75 |
| Stop inverters skewed to fire early (1u lvt nfet, 0.42u pfet) | 279.6 | 2.47 |
| Two more tail switches, gated by dip and din, so that integration stops on the fall itself | 254.5 | 3.76 |
| Tail switches 1u | 257.3 | 2.82 |
| Cross-coupled pfets 0.6u | 268.7 | 2.61 |
| Stop inverters 0.42u and 0.5u | 269.7 | 2.60 |

On attempt 7's extracted netlist (below), one stop switch driven by a NOR of outp and outn in place of the two stop switches gave 259 to 285 fJ against 269.0 fJ, and 2.53 to 2.89 ns at cap low, over the sizes tried.

A latch that fires on a smaller fall was the lever that the plan named. The skewed stop inverters and the NOR stop both fire as the latch starts, but the stop comes at most 0.2 ns earlier and the tail is by then at 0.27 V, so neither saves more than it adds. The switches on dip and din stop the integration at a fall of 1 V at tt but choke it at cold, where dip and din must fall as far to fire the latch. Shrinking the load on dip and din alone makes them fall further for the same charge. The wiring on the latch outputs, the stop nets and the clocks costs far more than its own C·V², because it delays the stop and every picosecond of delay is charge on Ctail.

### Attempts on the drawn core

Each attempt below changed the schematic, was drawn by `scripts/draw_comparator.py` and extracted by signoff. Energy is from `signoff sim signoff/glosar.toml comparator_speed --corner tt` at dvcm +0.1, decision time from the same bench at ss_cold_caplow, dvcm −0.1, and offset from `comparator_offset --corner ff_hot_lowv --samples 20` (the worst dvcm). Extraction numbers the devices anew whenever a size changes, so each drawing's 20 samples are new draws. That alone scatters the sigma by about 16%, so offset differences of under 0.7 mV between drawings are not resolved.

| Attempt | Change from the first drawing | Energy (fJ) | Decision, cap low (ns) | Offset (mV) |
| --- | --- | --- | --- | --- |
| 4 | Stop inverters 0.42u and 0.5u, tail switches 1.2u, cross-coupled pfets 0.6u | 253.9 | 2.72 | 5.04, missed |
| 5 | As 4, with the set-reset latch moved into the latch rows beside the stop inverters | 263.7 | 2.84 | not run |
| 6 | Stop inverters 0.42u and 0.5u, tail switches 1.2u | 260.0 | 2.72 | 4.55 |
| 7 | Stop inverters 0.42u and 0.5u | 269.0 | 2.60 | 3.94 |
| 8 | As 7, with 1.2u low-threshold tail switches | 263.2 | 2.64 | 4.06 |
| 9 | As 7, with 1u low-threshold tail switches | 256.2 | 2.75 | 3.28 |
| 10 | As 9, with 0.8u cross-coupled pfets | 252.9 | 2.74 | 4.52 |

Attempt 9 is the design. Attempt 5 shortened the s_n and r_n risers by 4.6 µm but gained less than 0.2 fF on them, while q and qb, now crossing the latch channel, coupled to the latch outputs (cmp 2.8 fF, outp 2.95 fF), so it was dropped. Two more drawing changes on attempt 10 gave nothing: the set-reset latch halves moved to the axis took 0.4 fF off cmp and cmpb and put it on s_n and r_n (252.9 fJ), and the clkn, s_n and r_n risers on metal3 raised their capacitance by 0.1 fF each and failed DRC (254.5 fJ).

On attempt 10's extracted netlist, scratch runs that scaled one net's wiring by 0.6 gave the following: clkn 246.0 fJ, dip and din 248.8 fJ (and 0.25 ns faster at cap low, which would allow a 5% smaller Ctail), s_n and r_n 245.2 fJ, outp and outn 242.8 fJ. These set the wiring targets for the next drawing: outp and outn at most 1.5 fF, s_n and r_n at most 1.8 fF, clkn at most 2.1 fF and dip and din at most 2.8 fF, about 28 fJ if the savings add, with Ctail then trimmed to the same decision time. The present floorplan cannot reach them by moving single nets, because the stop nets must join the latch rows, the tail switches in the band below and the set-reset latch above, and the clock buffer in the band must reach the latch resets at the top of the latch. A floorplan that puts the stop inverters, the tail's stop switches and the set-reset latch side by side, with the latch resets beside the clock buffer, is the next step.

The first floorplan ended there, at 256.2 fJ, 2.5% over the limit. The second floorplan below meets it.

### What the first floorplan's wiring cost

Before the second floorplan was drawn, the wiring of the last design on the first floorplan (256.2 fJ, 2.75 ns) was priced net by net. Each row below is a scratch ngspice run of the comparator_speed deck that signoff wrote for tt, dvcm +0.1 and for ss_cold_caplow, dvcm −0.1, with the named extracted wiring capacitors deleted from its netlist. Decision time is the slower sign at ss_cold_caplow.

| Wiring removed | Energy at tt (fJ) | Decision, cap low (ns) |
| --- | --- | --- |
| None | 256.2 | 2.75 |
| outp and outn, all | 230.8 | 2.43 |
| s_n and r_n, all | 236.6 | 2.56 |
| clkn, all | 238.9 | 2.67 |
| dip and din, all | 246.1 | 2.18 |
| clkc, all | 246.2 | |
| cmp and cmpb, all | 246.6 | 2.69 |
| clk, all | 251.6 | |
| common source, all | 255.4 | |
| tail, all | 255.6 | |
| outp to outn (0.75 fF) | 249.0 | |
| clkn to clkc (0.42 fF) | 251.7 | |
| outp and outn to clkn (0.37 fF) | 252.7 | |
| outp and outn to s_n and r_n (0.34 fF) | 252.9 | |
| outp and outn to dip and din (0.48 fF) | 252.9 | |
| s_n and r_n to clk and clkc (1.0 fF) | 252.4 | |
| cmp to cmpb (0.54 fF) | 253.0 | |
| dip and din to vss and vdd (3.9 fF) | | 2.44 |

A coupling between two nets that switch costs far more than the same capacitance to a rail, and the length of a metal2 riser costs little. The latch outputs, the stop nets and clkn carry the energy, and dip and din carry the decision time at cap low. The common source and the tail cost almost nothing: 3 fF added to the tail or to the node between the clocked and the stop switches cost 0.6 and 1.6 fJ and made the cap-low decision 0.04 to 0.06 ns faster, since they act as part of Ctail.

Local changes to the first floorplan gained nothing (`signoff sim` runs of comparator_speed as above): a 0.5 um track pitch in the latch channel gave 257.6 fJ and 2.77 ns, the same in the tail band 256.4 fJ and 2.75 ns, and 0.6 um in the set-reset channel 256.8 fJ and 2.76 ns. The tail band's levels reordered with s_n and r_n lowest gave 258.2 fJ and 2.77 ns, a vss line between the crossing latch outputs 256.9 fJ and 2.77 ns, and the set-reset latch halves at the centre 256.2 fJ and 2.76 ns.

### Attempts on the second floorplan

Each drawing below was measured with `signoff sim signoff/glosar.toml comparator_speed` at tt, dvcm +0.1 (energy) and at ss_cold_caplow, dvcm −0.1 (decision time, the slower sign), with the first floorplan's device sizes. "Systematic" is the offset with the mismatch off at tt, dvcm +0.1. The energy at +1 mV moves by about 6 fJ for each millivolt of systematic offset, so drawings are compared only where it is under 0.1 mV. Wiring is given for clkn, clkc, dip, outp, s_n and cmp.

| Drawing | Ctail | Energy (fJ) | Decision, cap low (ns) | Systematic (mV) | Wiring (fF) |
| --- | --- | --- | --- | --- | --- |
| Precharge at the latch row's ends, clock buffer beside the stop inverters | 9.5u | no decision at −1 mV | | above 1 | 4.24, 3.95, 4.06, 2.85, 2.09, 1.43 |
| Clock buffer between the set-reset latch halves | 9.5u | no decision at −1 mV | | above 1 | 3.85, 4.29, 4.06, 2.78, 2.10, 1.81 |
| vss line under clkn in the latch channel | 9.5u | 257.8 | 2.79 | −1.07 | 3.82, 4.35, 4.10, 2.96, 2.10, 1.81 |
| Precharge in the stop band, facing the clocked tail switch | 9.5u | 249.8 | 2.79 | −0.61 | 3.83, 2.06, 5.01, 2.78, 1.97, 1.81 |
| clkc on one riser with a mirrored stub | 9.5u | 253.7 | 2.83 | −0.21 | 3.86, 2.28, 4.99, 2.77, 1.98, 1.81 |
| clkn risers straight over the reset gates | 9.5u | 254.9 | 2.84 | +0.01 | 3.70, 2.27, 4.95, 2.77, 1.98, 1.81 |
| Clock buffer in rows of its own | 9.8u | 256.4 | 2.68 | +0.03 | 3.35, 2.04, 4.94, 2.76, 2.27, 1.53 |
| Two-level clock channel at 0.55 um, four-level set-reset channel | 9.8u | 255.0 | 2.66 | +0.01 | 3.33, 2.06, 4.95, 2.77, 2.20, 1.42 |
| Three-level latch channel | 9.8u | 249.4 | 2.63 | −0.87 | 3.35, 2.06, 4.91, 2.68, 2.20, 1.42 |
| The four-level drawing with a 9.75u Ctail | 9.75u | 254.6 | 2.68 | +0.01 | 3.33, 2.06, 4.95, 2.77, 2.20, 1.42 |

The four-level drawing is the floorplan of the design. At the same decision time the first floorplan needed a 9.6u Ctail and drew 257.0 fJ, so the floorplan alone saved about 2.9 fJ. s_n and r_n lost 0.9 fF and cmp and cmpb 0.4 fF, but dip and din gained 0.4 fF, each latch output 0.35 fF from its riser, and the common source 1.2 fF. Its offset sigma at ff_hot_lowv is 3.27 mV over 60 samples, against 3.96 mV for the first floorplan's last design (`comparator_offset --corner ff_hot_lowv --at dvcm=-0.1 --samples 60`).

The device sizes were then trimmed on this drawing, with the same two runs and the 60-sample offset at ff_hot_lowv, dvcm −0.1, for the candidates.

| Change from the four-level drawing (9.75u Ctail) | Energy (fJ) | Decision, cap low (ns) | Offset, 60 samples (mV) |
| --- | --- | --- | --- |
| None | 254.6 | 2.68 | 3.27 |
| Tail switches 0.8u | 246.3 | 2.86 | |
| Tail switches 0.8u, Ctail 10u | 247.8 | 2.76 | |
| Cross-coupled pfets 0.8u | 251.3 | 2.68 | |
| Clock buffer pfets 0.42u, cross-coupled nfets 0.42u | 252.0 | 2.71 | |
| Both of the above | 248.6 | 2.71 | |
| Both, tail switches 0.9u | 244.5 | 2.79 | |
| Both, tail switches 0.8u, Ctail 10.25u | 243.4 | 2.71 | 4.08 |
| Cross-coupled pfets 0.8u, tail switches 0.8u, Ctail 10.25u | 246.0 | 2.68 | |
| Both, tail switches 0.8u, Ctail 10.4u (the design) | 244.3 | 2.66 | 4.42 |

On the first floorplan the same trade gave less: 0.8u tail switches with a 10u Ctail drew 251.7 fJ at 2.72 ns, and 0.6u switches with a 10.5u Ctail 244.0 fJ at 2.88 ns with an offset of 4.51 mV at ff_hot_lowv over 20 samples. The series resistance of the tail switches slows Ctail's charging, so less charge flows in the delay between the latch's decision and the stop, but it also leaves less pre-amplifier gain where the stop comes early, and the offset at ff_hot_lowv grows. Two 60-sample draws of near-equal designs (4.08 and 4.42 mV) differ by their scatter of about 9%. The design reads 244.3 fJ, 2.3% under the 250 fJ limit, and misses the target of 237 fJ set for the redraw. The wiring targets set from the first floorplan's scratch runs (outp and outn at most 1.5 fF, s_n and r_n 1.8, clkn 2.1, dip and din 2.8) are not met by this drawing either.

## Offset trim

The comparator's offset is cancelled on the top plates, by a glosar_trimdac on each side (see the trim array's notes in `doc/trim.md`), so the core carries no trim and its rows are those of code zero. The trim has seven magnitude bits and a sign (trim[7:0]), a step of at most 0.5 mV where the step is largest, a range of at least 18 mV where it is smallest, and no step that moves the wrong way or by more than twice the median. Two trims inside the core were compared first, in a cut on the schematic of the first drawing's sizes, and both were dropped. The first cut is kept in the project's history at commit 7215c32 (cells, benches and measurement code), not in the design, and every figure in this section comes from `signoff sim` runs of that commit on the schematic.

The capacitive candidate put, for each bit and side, an nfet with its gate on dip or din and its source and drain on a select line, which a NOR gate and an inverter drive from the sign and the bit behind the trim inputs' own inverters. With the line low the channel adds its gate capacitance to dip or din. Bits 4 to 6 were 0.42u, 0.82u and 1.65u wide at 0.5u, bit 3 two minimum devices and bit 2 one, and bits 0 and 1 switched a 0.52u or 0.63u device onto the chosen side and a 0.42u one onto the other, because a minimum device alone moves the offset by about four steps. A capacitor on dip moves the offset by 3.7 mV/fF at ss_cold_caplow, dvcm −0.1, and by 5.4 mV/fF at ff_hot, dvcm +0.1 (scratch runs of the offset deck with an ideal capacitor on dip), so the step needs about 0.07 fF.

The current candidate put low-threshold devices beside each side of the pair, gate on the input and source on the common source, with each bit's drain switched onto dip or din. It was stopped at its two largest units, because a unit moves the offset by its drain capacitance as well as by its current and the two act against each other.

| Unit on the dip side, schematic, code zero | tt, +0.1 | ff_hot, +0.1 | ff_hot_lowv, +0.1 | ss_cold_caplow, −0.1 |
| --- | --- | --- | --- | --- |
| 2.6u/0.45u lvt, drain on dip (mV) | −2.98 | −4.44 | −3.92 | −1.34 |
| 1.3u/0.45u lvt, drain on dip (mV) | −1.08 | −2.55 | −2.29 | +0.24 |
| 0.42u/0.15u switch, off (mV) | +1.55 | +1.47 | +1.38 | +1.22 |

The two units hold no ratio across corners, and the smaller one turns the wrong way at ss_cold_caplow.

The capacitive candidate was measured by a trim bench that finds, in one ngspice run, the offset at code zero, at each bit alone on each side, at 31 and 63 on each side and at ±127, each by a bisection as in the offset bench, changing the code between transients without a reset (about 2.5 CPU-minutes a corner and dvcm).

| Corner, schematic | Largest step (mV), dvcm −0.1 / 0 / +0.1 | Range (mV) | Steps out of order |
| --- | --- | --- | --- |
| tt | 0.34 / 0.34 / 0.33 | 24.2 / 26.1 / 28.0 | 0 / 0 / 0 |
| ss_cold | 0.47 / 0.48 / 0.50 | 19.9 / 21.7 / 23.3 | 6 / 6 / 4 |
| ff_hot | 0.37 / 0.36 / 0.44 | 25.9 / 27.9 / 29.7 | 2 / 2 / 2 |
| ss_cold_caplow | 0.49 / 0.50 / 0.50 | 19.3 / 20.9 / 22.5 | 2 / 6 / 3 |
| ff_hot_lowv | 0.31 / 0.37 / 0.35 | 24.0 / 25.4 / 26.7 | 2 / 2 / 2 |

| Cost, schematic | Without the trim | Code zero | Codes −127 / +127 |
| --- | --- | --- | --- |
| Energy, tt, dvcm +0.1 (fJ) | 199.8 | 208.5 | 217.6 / 217.0 |
| Decision, ss_cold_caplow, dvcm −0.1, +1 mV / −1 mV (ns) | 1.64 / 1.47 | 2.38 / 2.06 | 3.54 / 3.04, 3.55 / 2.89 |

The step and the range were met at every corner, but the trim was monotonic at tt alone. The offset is not linear in the added capacitance and its curve follows the corner: bit 6 weighs 3.29 times bit 4 at ff_hot_lowv and 3.63 times at ss_cold_caplow, while it must stay within one step (1.6% of its weight) of the bits below it, so the step from 63 to 64 goes the wrong way at the hot corners and is more than twice the median at the cold ones. The switched-off devices cost 8.7 fJ at tt and 0.74 ns at ss_cold_caplow at code zero, because Ctail lets dip and din fall only just past the latch's trigger there, and at the largest codes the decision took 3.55 ns on the schematic, against 3 ns. The extracted core has neither the energy nor the decision time to spare (see the energy on the drawn core). A code found at 27 C for an 18 mV offset (+79) left −0.50 mV at 27 C, −1.69 mV at −40 C and +0.07 mV at 125 C.

The charge trim at the top plates puts small capacitors on the two top plates that the code switches to vref after the sampling instant. Its step, vref·Ct/Ctot, does not depend on the pair's bias or the temperature, it is linear in the code, and it loads neither dip nor din. A step of 0.25 mV on a top plate of about 1.55 pF at cap low needs 0.32 fF switched through 1.2 V, far below the kit's smallest MIM capacitor, so the bits must act through a series capacitor or a divider outside the drawn core. It is built as a bridged array of the DAC's own units, described in `doc/trim.md`.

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

Removing every wire capacitance from the mirrored drawing's extracted netlist, in a scratch ngspice run of the comparator_speed deck, gave 197 fJ and 1.72 ns, so the devices meet every target and the wiring is the whole gap. The last drawing was also tried with a 9.5u Ctail and 1u tail switches (255 fJ, offset 4.93 mV), and with 0.15u cross-coupled nfets as well (248 fJ, offset 6.03 mV). Both trade the offset for energy. The crossing run then found 5.8 mV at fast transistors, 125 C and 1.62 V (6 samples) with the 0.35u latch inputs, and 0.42u brought it to 4.1 mV (20 samples). The last row is the first drawing, at 273 fJ against the limit of 250 fJ. The attempts on the drawn core, under the energy on the drawn core above, took it to 256.2 fJ.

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
- Cross-coupled pfets of 0.6u saved 6 fJ on the drawn core but took the offset sigma at ff_hot_lowv to 5.04 mV (20 samples), because the early stop leaves the least pre-amplifier gain there and the latch's own mismatch counts most. They are back at 1u.
- The set-reset latch moved into the latch rows beside the stop inverters shortened the s_n and r_n risers, but q and qb then crossed the latch channel next to outp and outn, and the energy rose from 253.9 to 263.7 fJ. The latch stays at the top of the cell.
- The clkn, s_n and r_n risers moved to metal3 gained capacitance from the via stacks and the wider metal, and the drawing failed DRC. They stay on metal2.
- Tail switches gated by dip and din stopped the integration on the fall itself and saved 18 fJ at tt, but at ss_cold_caplow they choked the integration before the latch fired (3.76 ns). They were dropped.
- The first-cut capacitive trim on dip and din was not monotonic at four corners and slowed the decision at ss_cold_caplow by 0.74 ns at code zero. The charge trim at the top plates replaces it.
- On the second floorplan, the clock buffer beside the stop inverters with clkn running in the latch channel gave outn 0.61 fF of clkn against 0.30 fF for outp, and the comparator never decided at −1 mV. The clock buffer now has rows of its own, and clkn lands on the reset gates from risers.
- A vss line between the crossing outputs and clkn evened the clock's coupling but loaded outn 0.15 fF more than outp (−1.07 mV of systematic offset). No clock runs in the latch channel now, and the outputs' outer tracks sit between the crossing and clkn's landings.
- The common source's via stack beside the dip riser gave dip 0.074 fF more of the common source than din, and a single clkc riser beside the axis gave din 0.033 fF more of clkc (about 0.4 mV). The stack now mirrors the tail's, and clkc has a mirrored stub.
- A three-level latch channel ran outn's track under both clkn landings (+0.09 fF, −0.87 mV), which made its energy read low. The channel keeps four levels.
- The common source's metal3 turn left a 0.15 um notch (m3.1), and the clock channel's two levels at 0.4 um put the facing poly pads 0.07 um apart (poly.2). The turn now runs to the riser's far edge, and the clock levels are 0.55 um apart.
- Tail switches of 0.6u on the first floorplan saved 12 fJ but took the offset at ff_hot_lowv to 4.5 mV (20 samples), because their resistance leaves less pre-amplifier gain where the stop comes early. They are 0.8u, with a larger Ctail for the decision time.
