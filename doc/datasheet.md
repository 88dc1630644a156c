# glosar datasheet

glosar is a 10-bit, 500 kS/s differential successive-approximation ADC on SKY130 for the telemetry channel of a power-management chip. It converts ±1.2 V differential from a 1.2 V reference, from a 1.62 to 1.98 V supply, over −40 to 125 °C. Each input is sampled on the top plate of a 512-unit MIM capacitor DAC through a bootstrapped NMOS switch, and the H5 and H6 halves of each side also sample it on their bottom plates, which restores the full scale that the top-plate parasitic would take away. A dynamic-bias comparator, whose pre-amplifier integrates onto a tail capacitor and is cut off once its latch has decided, takes each bit. Synchronous logic steps the DAC and delivers an offset-binary code once a frame.

This page is a user guide to the IP as it stands in this repository. Every figure names the run that made it and says whether it comes from the extracted layout (the comparator core), the schematic (the sampler and DAC, and the converter around the extracted comparator) or the real-number model.

## Pins

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| vinp, vinn | analog in | 0 to 1.2 V each, common mode 0.6 V | differential input, ±1.2 V full scale, 1 kΩ source a side |
| vref | supply in | 1.2 V, 10 Ω and 100 nF at the pin | DAC driver supply; draws only switching charge |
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
| LSB | 2.34 mV nominal; the fitted LSB is 2.37 to 2.42 mV, so the reach is 1.21 to 1.24 V |

The corners simulated are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, −40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 °C, low), and two crossings kept as corners of the project: ss_cold_caplow (ss, 1.62 V, −40 °C, low) and ff_hot_lowv (ff, 1.62 V, 125 °C, low).

## Timing of a conversion

One conversion takes 16 periods of clkb (2 µs). The logic acts on rising edges of clkb, and it starts a frame at the first rising edge that sees clks high after seeing it low. The comparator evaluates while clkb is low (cmpclk), and its decision is taken at the next rising edge, so the DAC has 62.5 ns to settle and the comparator 62.5 ns to decide.

| Cycle | Action |
| --- | --- |
| 0 to 3 | trk high: the top plates and the H5 and H6 bottom plates track the input for 500 ns |
| 4 | trk falls: sampling instant; no bottom plate is driven |
| 5 | H8, H6 and H5 go to vref and the first comparison (b9) is made |
| 6 to 14 | each decision switches one capacitor pair (pairs 8 to 1, then the LSB unit of the higher side), and the next comparison is made |
| 15 | the tenth comparison gives b0; dout is loaded and dvalid is high; the DAC returns to its track state |

While rst_n is low the sampler is held in hold so that the bootstrap capacitors charge, the DAC is in its track state, cmpclk is low and dout is 0. The first frame after reset starts at cycle 0 and converts correctly. An input beyond full scale gives 0 or 1023, never a wrapped code.

## Results

RESULTS

## Power

POWER

## Sizing the tail capacitor

The pre-amplifier has no tail transistor. Its input pair discharges dip and din, which are precharged to vdd, into a tail capacitor Ctail that is reset to ground in every reset phase, and the common-mode current charges Ctail until the pair runs out of gate-source voltage. The integration therefore stops by itself, and the energy drawn from the supply is about the charge that Ctail and the common source take plus the drop on dip and din.

The gain of the pre-amplifier is the differential drop on dip and din over the input, which grows with the time the pair integrates, and its common-mode drop, Ctail·Vtail/(2·Cp) for the tail voltage Vtail that the pair reaches and the capacitance Cp of dip and din, must reach the trigger level of the latch's PMOS input devices. A small Ctail fills before dip and din have fallen far enough, and the latch then regenerates from a small, slow drop: the decision is late and the pre-amplifier's gain is low, so the latch's own offset counts for more. A large Ctail drains dip and din and spends energy.

The binding case is slow transistors at −40 °C and 1.62 V with the input common mode 0.1 V below the 0.94 V that the DAC sets, where the pair runs out of Vgs soonest, and with the MIM capacitors at their low end, where Ctail is 24% below its value at ss_cold. That crossing is kept as the corner ss_cold_caplow with its own decision-time row. A capacitor of 7 µm square sized at cap high took 3.16 ns there on the schematic, against a limit of 3 ns. Ctail is 9.5 µm square (186 fF at nominal), and the extracted core decides in 2.57 ns there.

At the fast corners the same capacitor would let the pair drain dip and din to the ground, so the tail switch opens two gate delays after the latch has decided (the early cut-off). This bounds the swing and the energy at every corner but the slow ones, where the cut-off comes after the tail has filled. The energy is budgeted at tt with the common mode 0.1 V high. Each femtofarad of Ctail costs about 1 fJ there, far less than the wiring: scratch runs of the extracted core put 9 µm against 8.5 µm at 0.33 ns faster at ss_cold_caplow for 5 fJ more at tt, and the devices alone draw about 200 fJ of the 273 fJ.

## Plots

PLOTS
