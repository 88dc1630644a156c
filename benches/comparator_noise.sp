glosar comparator input noise, .noise estimate
.include ../cells/glosar_comparator.spice

.param vdd=1.8
.param vref=1.2
.param dvcm=0
.param vcm={0.94+dvcm}
.param vstep=1m
.csparam vhalf={vdd/2}
.csparam supply={vdd}

* Supply the timed copy of the comparator
vdd_cmp vdd 0 {vdd}

* Drive the timed copy as comparator_speed does, +1 mV
vinp inp_src 0 {vcm+vstep/2}
vinn inn_src 0 {vcm-vstep/2}
cdacp inp_src inp 1.9p
cdacn inn_src inn 1.9p
cparp inp 0 70f
cparn inn 0 70f
rbiasp inp_src inp 1g
rbiasn inn_src inn 1g
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 62.4n 125n)
xdut inp inn cmp cmpb clk 0 0 0 0 0 0 0 0 vdd 0 glosar_comparator
cloadp cmp 0 5f
cloadn cmpb 0 5f
.ic v(cmp)=0 v(cmpb)={vdd}

* Drive the held copy from ideal sources, the differential one being the noise input
* ngspice has no periodic noise analysis and its devices are silent in a transient, so a second
* copy is held for .noise at the bias that the timed copy reaches halfway through its integration.
* It is unpowered with every level at 0 V during the transient, so it stays still there.
vdd_hold hold_vdd 0 0
vhold_cm hold_cm 0 0
vhold_diff hold_diff 0 dc 0 ac 1
ehold_p hold_inp hold_cm hold_diff 0 0.5
ehold_n hold_inn hold_cm hold_diff 0 -0.5
xhold hold_inp hold_inn hold_cmp hold_cmpb hold_vdd 0 0 0 0 0 0 0 0 hold_vdd 0 glosar_comparator
choldp hold_cmp 0 5f
choldn hold_cmpb 0 5f

* Hold dip, din, the common source and the latch outputs at their mid-integration levels
* Each 1 kH inductor is a short for the operating point and carries its node's discharge current,
* and it is open against the node's own impedance over the whole noise band.
vlevel_dip level_dip 0 0
vlevel_cs level_cs 0 0
vlevel_out level_out 0 0
lhold_dip level_dip xhold.dip 1k
lhold_din level_dip xhold.din 1k
lhold_cs level_cs xhold.xpreamp.cs 1k
lhold_outp level_out xhold.outp 1k
lhold_outn level_out xhold.outn 1k

* KLU breaks .noise, so the deck runs on the sparse solver
.option sparse

.control
* Time one evaluation at +1 mV, from the clock edge until the latch outputs add up to vdd/2
save v(clk) v(inp) v(inn) v(xdut.dip) v(xdut.din) v(xdut.xpreamp.cs) v(xdut.xpreamp.tail) v(xdut.outp) v(xdut.outn)
tran 2p 16n
let fired = v(xdut.outp) + v(xdut.outn)
meas tran clk_edge when v(clk)=$&vhalf rise=1
meas tran fire when fired=$&vhalf rise=1
let integration = fire - clk_edge
let middle = clk_edge + integration / 2
set window = $&integration

* Read the bias halfway through the integration
meas tran dip_mid find v(xdut.dip) at=$&middle
meas tran din_mid find v(xdut.din) at=$&middle
meas tran cs_mid find v(xdut.xpreamp.cs) at=$&middle
meas tran tail_mid find v(xdut.xpreamp.tail) at=$&middle
meas tran inp_mid find v(inp) at=$&middle
meas tran inn_mid find v(inn) at=$&middle
meas tran outp_mid find v(xdut.outp) at=$&middle
meas tran outn_mid find v(xdut.outn) at=$&middle

* Hold the second copy there, both sides alike
let drain_level = (dip_mid + din_mid) / 2
let input_level = (inp_mid + inn_mid) / 2
let out_level = (outp_mid + outn_mid) / 2
alter vlevel_dip dc = $&drain_level
alter vlevel_cs dc = $&cs_mid
alter vlevel_out dc = $&out_level
alter vhold_cm dc = $&input_level
alter vdd_hold dc = $&supply

* Refer the noise of dip - din to the differential input
* The pair's noise current integrates on dip and din for the time T, as its signal current does, so
* the input-referred density is weighted by |sinc(pi f T)|^2, a noise bandwidth of 1/(2T). The
* estimate leaves out the latch's own noise while it regenerates. The transient's save list is
* cleared first, because .noise would otherwise find nothing to store.
delete all
noise v(xhold.dip, xhold.din) vhold_diff dec 20 1k 50g
setplot noise1
let f = frequency
let x = pi * f * $window
let weight = (sin(x) / x)^2
let density = inoise_spectrum^2 * weight
let n = length(f)
let step = f[1,n-1] - f[0,n-2]
let average = (density[1,n-1] + density[0,n-2]) / 2
let total = mean(average * step) * (n - 1)
let noise = sqrt(total) * 1e6
let t_ns = $window * 1e9
echo "integration_ns = $&t_ns"
echo "noise_uv = $&noise"
.endc
.end
