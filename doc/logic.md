# glosar SAR logic

The SAR logic (`glosar_sar`, in `rtl/glosar_sar.sv`) sequences one conversion in 16 periods of the 8 MHz bit clock `clkb`. It samples the frame clock `clks` on every `clkb` rising edge and starts a frame at the first edge that sees `clks` high after seeing it low. Every action happens on a `clkb` rising edge, and every output comes straight from a register except `cmpclk`, which is the `evaluate` register gated with the low half of `clkb`.

Sampling ends when `trk` falls at the start of cycle 4. From cycle 5 the DAC switches, and the comparator is clocked in the low half of cycles 5 to 14. Each decision is taken at the next rising edge and switches one capacitor pair, so the result is complete at the start of cycle 15, when `dout` is loaded and `dvalid` is asserted for one `clkb` period. After cycle 15 the logic idles in its reset state until the next frame starts. A frame start always restarts the sequence at cycle 0, even in the middle of a conversion.

## Ports

| Port | Direction | Width | Function |
| --- | --- | --- | --- |
| `clkb` | input | 1 | 8 MHz bit clock |
| `clks` | input | 1 | 500 kHz frame clock, rising on a `clkb` falling edge |
| `rst_n` | input | 1 | asynchronous reset, active low |
| `cmp` | input | 1 | comparator decision, 1 when the P top plate is above the N one |
| `trk` | output | 1 | track (bootstrap switches closed) |
| `cmpclk` | output | 1 | comparator clock, `~clkb & evaluate` |
| `drive` | output | 1 | enable of the H5 and H6 bottom-plate drivers |
| `dp` | output | 17 | P-side DAC control |
| `dn` | output | 17 | N-side DAC control |
| `dout` | output | 10 | conversion result, offset binary (1023 for the most positive input) |
| `dvalid` | output | 1 | `dout` is new, high for cycle 15 only |

Both DAC control words use the same map. A 1 connects that bottom plate to vref.

| Bits | Capacitor |
| --- | --- |
| 0 | LSB unit |
| 1 to 8 | H1 to H8 |
| 9 to 16 | L1 to L8 (bit 8+k is L_k) |

In the track state H1 to H7 and the LSB unit are at vref and H8 and every L plate are at ground, which is 17'h000FF on both sides.

## Conversion cycle

The cycle number counts `clkb` periods from the rising edge that starts the frame. Bit b9 is the MSB of `dout`.

| Cycle | `trk` | `drive` | Comparator | DAC at the edge that starts the cycle |
| --- | --- | --- | --- | --- |
| 0 to 3 | 1 | 0 | idle | track state |
| 4 | 0 | 0 | idle | track state (H5 and H6 float) |
| 5 | 0 | 1 | comparison 1 | H8 set on both sides (17'h001FF) |
| 6 to 13 | 0 | 1 | comparisons 2 to 9 | pair 14 - cycle switched by the previous decision |
| 14 | 0 | 1 | comparison 10 | LSB unit of the higher side cleared by comparison 9 |
| 15 | 0 | 0 | idle | track state, `dout` loaded with comparison 10 as b0, `dvalid` high |

When a decision is 1 (P higher), H_k on P is cleared and L_k on N is set. When it is 0, H_k on N is cleared and L_k on P is set. In cycle 14 only the LSB unit of the higher side is cleared. Comparison i+1 gives bit b(9-i), so comparison 10 gives b0.

`drive` is released in cycle 15, one cycle before `trk` rises, so that the H5 and H6 drivers and their input gates are never on together.

## Reset

While `rst_n` is low every output is held at a known level: `trk`, `drive`, `cmpclk`, `dvalid` and `dout` are 0, and `dp` and `dn` are in the track state. `trk` is low in reset so that the bootstrap capacitors can charge. The frame clock sample resets high, so the first frame after reset starts at the first `clks` rising edge that follows the release of reset and runs from cycle 0. An input beyond full scale gives 0 or 1023.

## Self-checking bench

The logic bench (`tests/logic/glosar_logic_tb.sv`) runs `glosar_sar` inside the real-number model `glosar_model` in Icarus, with the model's ideal nominal parameters: no parameter file, so no mismatch, noise, offset or droop. `clkb` runs at 8 MHz and `clks` at 500 kHz, rising on a `clkb` falling edge. Each level is set as `clks` rises, the bench takes the model's `ideal_code` of the held differential input at the sampling instant (`trk` falling), and it compares `dout` with that code when `dvalid` rises. It also checks that the model's ideal code is the code that the bench planned for the level.

The levels are given in LSB of the model's own LSB (2.3854 mV at the nominal parameters):

| Group | Levels | Frames |
| --- | --- | --- |
| Mid-scale | ±0.01, ±0.5 and ±0.99 LSB about 0 (codes 511 and 512) | 6 |
| Ends | codes 0, 1, 1022 and 1023 | 8 |
| Beyond full scale | ±512.5 LSB, ±1.3 V and ±2.4 V, which must give 0 or 1023 | 6 |
| Carries | 0.01 LSB below and above every multiple of 32 (31/32 to 991/992), and every carry of the five low bits at both ends (0/1 to 15/16, 1007/1008 to 1022/1023) | 82 |
| Random | 400 codes with a random fraction, and 20 levels up to 100 LSB beyond either end, fixed seed | 420 |

Every level inside the range keeps at least 0.01 LSB from a threshold, so that its ideal code is unambiguous. The bench counts a level that breaks this rule as a failure of its own.

At every `clkb` edge of a frame the bench also checks the sequence against its own cycle count: `trk` in cycles 0 to 3, `drive` in cycles 5 to 14, `dvalid` in cycle 15, `cmpclk` only in the low half of cycles 5 to 14 and ten pulses a frame, the track state (17'h000FF on both sides) in cycles 0 to 4 and 15, and 17'h001FF in cycle 5. Between frames `trk`, `drive` and `dvalid` must be low, and every output must be known. `clks` stops after the frame of the last level, and a frame that never gives a code counts as a failure.

## Reset test

The reset test (`tests/logic/glosar_reset_tb.sv`) runs the same model. Reset is asserted 1 ns after power-up, before the first `clkb` edge, held over three frame clocks and released in the high half of `clks`, so that the first frame starts at the next `clks` rising edge. Two frames are converted. Reset is then asserted in cycle 8 of the third frame, in the low half of `clkb` while `cmpclk` is high, held for 1.5 frames and released between clock edges, and two more frames are converted.

The test samples the seven outputs of `glosar_sar` (`trk`, `cmpclk`, `drive`, `dp`, `dn`, `dout`, `dvalid`) 1 ns after every `clkb` edge, both edges, from the first assertion of reset on, and 1 ns after each assertion of reset. Each output that holds an X or Z bit at a sample counts as one unknown output. Each output is reduced with XOR on its own (see Design failures). While reset is held, and 1 ns after each assertion, the outputs must be at their reset levels: `trk`, `cmpclk`, `drive` and `dvalid` low, `dout` 0, and `dp` and `dn` at 17'h000FF. The first frame after each release must give the model's ideal code, and no `dvalid` pulse may come from the frame that reset cut short.

## Running the benches

The signoff bench `logic` runs `python3 -m glosar.logic_bench`, which compiles each bench with `rtl/glosar_model.sv` and `rtl/glosar_sar.sv`, runs it in `vvp`, and prints the sum of the two benches' failed checks and the reset test's unknown outputs:

| Figure | Row | Limit |
| --- | --- | --- |
| `failures` | `logic_bench` | 0 |
| `unknown_outputs` | `logic_reset` | 0 |

A compile error, a `$fatal` from the model, a simulation that does not finish within 300 s or a missing result line makes the command exit with status 1, so the rows fail with no figure. No transistor corner bears on the benches, so the rows are held at tt only. You can run the bench alone with:

```
signoff sim signoff/glosar.toml logic --corner tt --out build/sim_logic
```

or run `make logic-test`, which writes the logs to `build/logic`. The two benches take about a second together.

The run of that `signoff sim` command on the RTL around the ideal model gave:

| Bench | Result |
| --- | --- |
| Logic bench | 522 of 522 frames checked, 55477 checks, 0 failed |
| Reset test | 384 samples of the 7 outputs, 4 codes after reset, 0 failed checks |
| `failures` | 0 |
| `unknown_outputs` | 0 |

The bench replaces the earlier directed test of eight levels around its own ideal DAC, whose checks it contains.

## Planted fault

The fault `lsb_unit_wrong_side` (`tests/faults/lsb_unit_wrong_side.patch`) clears the LSB unit of the lower side in cycle 14 instead of the higher one. The last comparison is then made with the residue moved one LSB the wrong way, so many codes come out one LSB high or low. It needs no build step, because the bench compiles the RTL from source. With the patch applied to a copy of the project, the logic bench gave 204 failed checks out of 522 frames and the reset test 1, so `failures = 205` (`signoff run` of a copy of `signoff/glosar.toml` holding this fault alone, `--only faults`: caught by `spec:logic_bench`).

## Synthesis

You can synthesize the logic to sky130_fd_sc_hd with:

```
make synth
```

This runs Yosys on `synth/glosar_sar.ys` against the tt 25 °C 1.80 V liberty file and writes `build/synth/glosar_sar.v`, a quick check of the cell count. The lpflow power-gating cells are excluded from mapping. `cmpclk` comes out as a single `nor2b` gate on the `evaluate` flop. The benches do not use this netlist. The place-and-route flow synthesizes the logic again, and the current testbench takes the routed netlist (see below).

The counts below are from `make synth` (Yosys `stat`).

| Result | Count |
| --- | --- |
| Cells | 196 |
| Flip-flops (`dfrtp_1` and `dfstp_1`) | 62 |
| Chip area | 2366 µm² |

Yosys merges `evaluate` with `drive`, because the two registers are identical.

## Place and route

The logic is placed and routed by the stock OpenROAD flow scripts in `$FLOW_HOME` on the sky130hd platform. The design configuration is `flow/config.mk` and the constraints are in `flow/glosar_sar.sdc`. `flow/run_flow.sh` runs the flow, from the RTL to the routed netlist, in a work folder of its own, so nothing is written into the source tree:

```
flow/run_flow.sh build/flow
python3 -m glosar.flow_reports build/flow
```

The run takes about 80 s on 2 cores (`NUM_CORES`, 2 by default). `make routed` does both steps in a fresh `build/flow` and then writes the routed netlist. The flow's logs, reports and results are under `build/flow/logs`, `reports` and `results`, each in `sky130hd/glosar_sar/base`.

### Constraints

`clkb` is the only clock. Every register is clocked on its rising edge.

| Ports | Constraint | Reason |
| --- | --- | --- |
| `clkb` | clock, 125 ns, 0.1 ns edges | 8 MHz bit clock, edges as in the testbenches |
| `cmpclk` | clock generated from `clkb`, inverted and combinational | `cmpclk` is `~clkb & evaluate`. Its latency then follows the gate alone and never the `evaluate` register. |
| `cmp` | input, 0 to 3 ns after the `clkb` falling edge | The comparator is clocked in the low half of `clkb` and decides within 3 ns. |
| `clks` | input, 0 to 3 ns after the `clkb` falling edge | The frame clock rises on a `clkb` falling edge. |
| `dp`, `dn`, `trk`, `drive` | output, at most 62.5 ns and at least 0 ns after the `clkb` rising edge | The DAC needs its controls settled within half a period. |
| `dout`, `dvalid` | output, at most 25 ns and at least 0 ns | ordinary outputs, with a fifth of the period left to the reader |
| `rst_n` | at most 10 ns to every register, no removal check | Reset is asynchronous to `clkb`, so its paths are bounded in delay rather than timed against the clock. |

Inputs are driven by an `inv_2` and every output carries 10 fF. Cells and nets are derated by 5%, early and late. The longest path into a register runs from `cmp` to `dout` and arrives at 69 ns at the slow corner, against a capture edge at 125 ns.

### Flow settings

| Setting | Value | Reason |
| --- | --- | --- |
| `CORNERS` | `slow fast` | The flow repairs timing at both corners in one session. |
| `SLOW_LIB_FILES` | `sky130_fd_sc_hd__ss_n40C_1v60.lib` | the kit's file nearest ss_cold (1.62 V, −40 °C) |
| `FAST_LIB_FILES` | `sky130_fd_sc_hd__ff_n40C_1v95.lib` | the faster of the kit's two 1.95 V files, for hold |
| `HOLD_SLACK_MARGIN` | 0.1 ns | Hold is repaired to 0.1 ns, not to zero. |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 40%, 0.6 | room for the clock tree, the port buffers and the routing |
| `BUFFER_PORTS_ARGS` | `-buffer_cell sky130_fd_sc_hd__buf_2` | The default port buffer was the delay cell `clkdlybuf4s15_1`. |
| `CTS_BUF_LIST` | `sky130_fd_sc_hd__clkbuf_2` | The default `clkbuf_16` tree doubled the converter's current. |
| `OR_SEED` | 1 | fixed seed of the detailed router |
| `MAX_REPAIR_ANTENNAS_ITER_DRT` | 5 | antenna repair after detailed routing |
| `POST_FINAL_REPORT_TCL` | `flow/corner_slack.tcl` | Writes the worst setup and hold end points of each corner, which the stock reports give only over both corners. |

### Figures

`glosar.flow_reports` reads two of the flow's reports. The violations are the routing DRC errors plus the nets with antenna violations, from the detailed router's metrics (`logs/.../5_2_route.json`). The slack at each corner is the worst of setup and hold in `reports/.../6_corner_slack.rpt`, which is timed on the flow's own extracted parasitics with the 5% derate. A missing or unreadable report, or a corner without a setup or a hold figure, is an error. The bench `flow` in `signoff/glosar.toml` runs both steps in its own folder and prints the three figures, which the rows flow_routed, flow_slack_slow and flow_slack_fast judge.

The figures below are from `signoff sim signoff/glosar.toml flow --corner tt -j 2 --out build/sim_flow`, on the routed layout with the flow's extracted parasitics.

| Figure | Slow | Fast |
| --- | --- | --- |
| Routing DRC and antenna violations | 0 | |
| Worst slack (`slack_slow_ns`, `slack_fast_ns`) | 0.900 ns | 0.291 ns |
| Worst hold slack (`dp[6]`) | 0.900 ns | 0.291 ns |
| Worst setup slack, `rst_n` bound | 8.319 ns | 9.529 ns |
| Worst setup slack to `clkb` (`cmp` to `dout[7]`) | 56.717 ns | 58.783 ns |

The routed block is 83.5 µm square, with 364 instances (287 cells and 77 taps, 3070 µm² in all) and a clock tree of 12 `clkbuf_2` with 7 small dummy loads that the tree builder adds for balance.

## Routed netlist

The current testbench takes the logic from the routed netlist. The flow's own `6_final.cdl` step runs OpenROAD's `write_cdl`, and `flow/run_flow.sh` gives it the kit's `sky130_fd_sc_hd.spice` as its masters (`CDL_FILE`), so every cell is an X instance of the kit's SPICE subcircuit in the kit's port order. The kit's CDL itself describes the cells with bare M devices, which the ngspice models do not define. `make routed` copies the netlist to `build/routed/glosar_sar.spice`, which `benches/current.sp` includes. `make`, `make all` and `make test` build it first.

The subcircuit is `glosar_sar`. Its ports are sorted by name, with bus bits written as `dn[0]`, and the supplies `VSS` and `VDD` come last. They are ports because the power grid has its pins on met5. The tap cells are included and hold no devices, and the fill cells are not written. The netlist carries no wiring capacitance. Because the port order comes from the tool, `make routed` runs `glosar.routed_ports`, which fails when the `xsar` line of the current testbench does not connect every port in that order.

In the CI run that the README's results come from, the current bench gave total_ua = 15.83 µA at tt (14.83 µA from the supply, 1.00 µA from the reference, code 574), with the sampler and DAC from their schematics, the comparator extracted and the logic routed but without its wiring. The synthesized netlist gave 11.5 µA. The routed one adds a clock tree, port buffers and the resizer's changes to the synthesized cells.

The bench is the longest run of CI, so it simulates no more than the frame needs. Reset is released 10 ns after the supply ramp, and the frame starts at 0.4375 µs in place of 1.0625 µs. The bootstrap capacitors still hold 1.799991 V when the frame starts, as they did after the longer hold. On the comparator of the first drawing, `signoff sim signoff/glosar.toml current --corner tt` gave 15.880 µA with the earlier deck (14.865 µA and 1.015 µA, code 574) and 15.872 µA with this one (14.869 µA and 1.003 µA, code 574). When the decks that the two runs wrote were run side by side with `ngspice -b` and `.options acct`, the new deck took 609 s, 22288 Newton iterations and 4837 time steps, and the earlier one took 699 s, 26065 iterations and 5816 steps.

The step limit stays at 1 ns, also in the idle parts of the frame. In a copy of the written deck with the frame at 0.5625 µs and a 10 ns limit, run with `ngspice -b`, the solver skipped the slow end of the sampler's gate discharge at the start of hold, and the frame's current read 15.31 µA. Copies of the new deck with 2 ns and 3 ns limits gave 15.84 µA (a trapezoidal sum of the saved currents) and took 9% and 15% less time than with 1 ns.

## Co-simulation in ngspice

`rtl/glosar_sar_cosim.sv` wraps the logic for the d_cosim model on Icarus. Build its image with `make build/glosar_sar_cosim.vvp`. The wrapper has one input vector, `in = {rst_n, clks, clkb, cmp}`, and the 48 output bits `{trk, cmpclk, drive, dvalid, dout[9:0], dp[16:0], dn[16:0]}`. In a d_cosim instance line the first net of each vector is its MSB, so the inputs are listed as `[rst_n clks clkb cmp]` and the outputs start with `trk` and end with `dn0`.

Note that the outputs are split into two ports, `out_high[47:24]` and `out_low[23:0]`. ivlng handles at most 32 bits of a port, and a change in bit 16 or above of a single 48-bit port hangs ngspice. d_cosim places the two ports end to end, so your instance line still lists one vector of 48 nets.

These model lines are known to work:

```
.model sar d_cosim simulation="ivlng" sim_args=["/path/to/build/glosar_sar_cosim.vvp"] delay=10p
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
```

Set `delay` and the bridge edges explicitly, because their defaults are 1 ns. The register outputs are reported in reset, so every bridged output has its reset level from the start of the transient.

## Design failures

- The first wrapper had one 48-bit output port. This ivlng reads only 32 bits of a port, and a change in bit 16 or above hung ngspice, so the first converter run stopped only at its 15-minute limit. The outputs are now two ports of 24 bits.
- abc first mapped part of the logic, the `cmpclk` gate among it, onto lpflow power-gating cells. The synthesis script now excludes `sky130_fd_sc_hd__lpflow_*`.
- In Icarus 13, `$isunknown` of a concatenation that holds a net returned 1 with every bit known, so the testbench flagged false unknowns. It tests for X and Z with an XOR reduction instead.
- Yosys cannot expand `$PDK_ROOT` inside a script, so `make synth` links the Liberty file into `build/synth` first.
- The first reset test set `rst_n` low in its declaration. Icarus gives no falling edge for that at time 0, so the asynchronous reset acted only at the first `clkb` edge and the outputs were X until then. In silicon the reset acts at once, so the test now starts `rst_n` unknown and asserts it 1 ns after power-up, before the first `clkb` edge, and samples the outputs 1 ns after that.
- The logic bench's first margin check compared each level's fraction of an LSB with 0.01 exactly, and rounding put levels meant to lie 0.01 LSB from a threshold just inside it, so the bench flagged dozens of its own levels. It now allows 1e-9 LSB of rounding.
- The first routed netlist took the converter's total current at tt from 11.5 µA to 22.7 µA (`signoff sim signoff/glosar.toml current --corner tt -j 1`). The stock clock tree had twelve `clkbuf_16` for 62 flip-flops at 8 MHz. `CTS_BUF_LIST` now names `clkbuf_2`.
- The stock flow buffered every port with the delay cell `clkdlybuf4s15_1`, which slows the edges of `cmpclk` and of the DAC controls. `BUFFER_PORTS_ARGS` now names `buf_2`.
