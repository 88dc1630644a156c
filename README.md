# glosar

glosar is a 10-bit, 500 kS/s differential SAR ADC on SKY130 for the telemetry channel of a power-management chip. It converts divided rail voltages and current-sense outputs over ±1.2 V differential from a 1.2 V bench reference, from 1.62 to 1.98 V and from −40 to 125 °C. Each input is sampled on the top plate of a 512-unit MIM capacitor DAC through a bootstrapped NMOS switch, and the H5 and H6 halves also sample it on their bottom plates to restore the full scale. A dynamic-bias comparator decides each bit. Its pre-amplifier has a tail capacitor in place of a tail transistor, and the capacitor is cut off early once the latch has decided. Synchronous SAR logic in SystemVerilog steps the DAC, and in the transistor transient it runs in Icarus through ngspice's d_cosim.

```
 vinp -1k-+-[glosar_bootswitch]-- topp --[glosar_cdac P: 512 Cu, 17 drivers]-- vref
          +-- H5, H6 bottom plates in track -----^
 vinn -1k-+-[glosar_bootswitch]-- topn --[glosar_cdac N: 512 Cu, 17 drivers]-- vref
          +-- H5, H6 bottom plates in track -----^

 topp, topn -> [glosar_preamp + Ctail] -> dip, din -> [glosar_latch] -> [inverters] -> [glosar_srlatch] -> cmp
                        ^-- stop (early cut-off) ------------'

 clkb 8 MHz, clks 500 kHz, rst_n, cmp -> [glosar_sar] -> trk, drive, cmpclk, dp[16:0], dn[16:0], dout[9:0], dvalid
```

## Results

Every figure below is from the schematic (no block is drawn yet), from one `signoff run signoff/glosar.toml` on this machine, the run that CI makes. Rows on `signoff/pending` are listed as open.

| Row | Limit | Figure | Corner |
| --- | --- | --- | --- |
RESULTS

The specification holds the comparator rows on the extracted layout. The comparator is not drawn yet, so these rows are judged on the schematic and the drawn core stands on `signoff/pending`.

## Getting started

You need the tools of the SKY130 analog flow on this machine: ngspice 45 with d_cosim and Icarus support, Icarus Verilog 13, Yosys with read_slang, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off command. Two commands do all the set-up and the work:

```
make        # builds the DAC netlist check, the co-simulation image and the synthesis, then converts the eight levels at tt
make test   # runs the Python and logic tests and signoff run on every configuration in signoff/, then prints signoff/pending
```

`make` prints the eight codes, their errors after the offset and gain fit and the two end points. `make endpoints` converts ±1.19 V at tt and ff_hot and records the codes in `runs/endpoints.txt`, whatever they show.

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. While rows or parts stand on `signoff/pending`, the run ends SIGNOFF OPEN, and every open item is printed with its reason.

## Layout of the project

| Folder | Contents |
| --- | --- |
| `cells/` | SPICE of the leaf blocks (`glosar_bootswitch`, `glosar_cdac`, `glosar_preamp`, `glosar_latch`, `glosar_srlatch`) and of the levels above (`glosar_comparator`, `glosar_adc`) |
| `scripts/` | `gen_cdac.py`, which writes `cells/glosar_cdac.spice`, and `netlist_to_spice.py`, which turns the synthesized logic into a SPICE subcircuit |
| `rtl/`, `synth/`, `mk/` | SAR logic, its d_cosim wrapper, the Yosys script and the logic's make targets |
| `benches/` | ngspice testbenches that `signoff` runs |
| `glosar/` | measurement code in Python: the least-squares fit, the monotonic count and the converter figures |
| `tests/` | pytest tests and the SAR sequence testbench; their own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | block notes, the design review and notes on design failures |

The block notes are `doc/comparator.md`, `doc/sampler_dac.md` and `doc/logic.md`. The review of the plan is `doc/design_review.rst`.
