# Comparator

The comparator is a dynamic-bias pre-amplifier followed by a regenerative latch and a NAND set-reset latch, after Section 2.2 of the review of latch-type comparators and Sections III and IV of "Design and Performance Analysis of Low Power Comparators for High Speed ADC". The comparator evaluates while `clk` is high and resets while it is low. The decision is held in the set-reset latch until the next evaluation.

| Port | Direction | Function |
| --- | --- | --- |
| inp, inn | in | DAC top plates, common mode 0.94 V |
| clk | in | comparator clock from the logic, high to evaluate |
| cmp, cmpb | out | held decision, cmp = 1 when inp > inn |
| vdd, vss | supply | |

## Operation

While `clk` is low, dip and din are precharged to vdd, Ctail is held at ground and the latch outputs are held low. When `clk` rises, the tail switch joins the common source to Ctail. The pair discharges dip and din, and the common-mode current charges Ctail until the pair runs out of Vgs. Falling dip and din turn on the latch's PMOS input devices, and the side that falls faster wins. Once either latch output is high, `stop` opens the tail switch, which bounds the swing at fast corners. Each latch output is inverted before it reaches the set-reset latch, so s_n and r_n rest high during reset.

Note that the common source floats during reset. It settles near 0.59 V at ss_cold and its charge is shared into Ctail when the tail switch closes. Ctail is sized with that charge included.

## Sizes

| Device | Size | Reason |
| --- | --- | --- |
| Input pair (nfet_01v8_lvt) | 2 x 3.5u/0.45u a side | pair offset 4.4 mV sigma, about 20 fF at the input |
| Ctail (cap_mim_m3_1) | 7u x 7u, 102 fF | common-mode drop at ss_cold, see below |
| Tail switches | 3u/0.15u, two in series | clk and stop each open the tail |
| Precharge | pfet 1u/0.15u | recharges dip within the reset phase |
| Latch inputs (pfet_01v8_lvt) | 2u/0.5u | fire about 0.5 V below vdd at ss_cold, part of Cp |
| Latch cross pair | pfet lvt 1u/0.35u, nfet lvt 0.5u/0.15u | regeneration at 1.62 V and -40 C |

Ctail is sized for ss_cold with the input common mode at 0.84 V, where the pair runs out of Vgs soonest. The latch fires once dip and din have fallen about 0.83 V, so the common-mode drop must reach 0.93 V. The tail settles near 0.33 V and Cp is about 16 fF a side, so 2 x 16 fF x 0.93 V plus about 5 fC from the common source needs about 100 fF. A 76 fF capacitor reached 1.1 V only as the pair ran out of Vgs, and decisions then took 3.8 ns.

## Measured figures

Every figure is from the schematic with the testbenches comparator_speed and comparator_offset. Energy is from the comparator's own supply over the +1 mV cycle (clock rise to the next clock rise), clock buffer included.

| Figure | Corner | dvcm -0.1 | dvcm 0 | dvcm +0.1 | Target |
| --- | --- | --- | --- | --- | --- |
| Decision time +1 / -1 mV (ns) | ss_cold | 2.24 / 1.85 | 1.41 / 1.30 | 1.17 / 1.13 | 3 |
| Energy (fJ) | tt | 329 | 344 | 360 | 250 |
| Lowest dip/din (V) | tt | 0.51 | 0.43 | 0.40 | |
| Decision held 10 ns after clk falls | ss_cold, tt | yes | yes | yes | |
| Offset sigma, 6 samples (mV) | tt | | 4.89 | | 5 |

The energy misses its target, and the offset sigma is at the limit. The offset is set by the input pair, and a larger pair would exceed the input capacitance budget.

## Design failures

- The common source was first grounded during reset. With dip and din at vdd this passes the pair's full current for the whole 62.5 ns reset phase. The common source now floats during reset.
- Isolation switches between the pair drains and dip/din were tried to allow a grounded common source. The pair then sits in triode with its full channel charge, which pulled dip and din down by more than 1 V within 100 ps of the clock edge and left almost no gain. The switches were removed.
- The first latch used regular-threshold PMOS devices for both the input and the cross-coupled pair. The two thresholds in series meant the latch fired only after dip fell about 1.1 V at ss_cold, and decisions took 6.8 ns. The PMOS devices and the cross-coupled NMOS devices are now low-threshold.
- Inline comments written with `*` were read as extra nodes. Comments beside a device use `$`.
