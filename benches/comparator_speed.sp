glosar comparator decision time and energy
.include ../cells/glosar_comparator.spice

.param dvcm=0
.param vcm={0.94+dvcm}
.param vstep=1m
.csparam vhalf={vdd/2}
.csparam supply={vdd}

* Supply the comparator alone
vdd_cmp vdd 0 {vdd}

* Drive the inputs as the DAC does, +1 mV for the first cycle and -1 mV for the second
vinp inp_src 0 pwl(0 {vcm+vstep/2} 80n {vcm+vstep/2} 81n {vcm-vstep/2})
vinn inn_src 0 pwl(0 {vcm-vstep/2} 80n {vcm-vstep/2} 81n {vcm+vstep/2})
* The array couples each source onto a floating top plate, so kickback stays on the plate.
* The 1 Gohm resistors only define the operating point.
cdacp inp_src inp 1.9p
cdacn inn_src inn 1.9p
cparp inp 0 70f
cparn inn 0 70f
rbiasp inp_src inp 1g
rbiasn inn_src inn 1g

* Clock at 8 MHz, evaluation while high
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 62.4n 125n)

xdut inp inn cmp cmpb clk 0 0 0 0 0 0 0 0 vdd 0 glosar_comparator

* Load the outputs with the logic input
cloadp cmp 0 5f
cloadn cmpb 0 5f

* Start from a held low decision
.ic v(cmp)=0 v(cmpb)={vdd}

.save v(clk) v(cmp) v(cmpb) v(xdut.dip) v(xdut.din) i(vdd_cmp)
* A 10 ps step gives the decision times of a 2 ps step within 0.3 ps and the energy within 0.05 fJ.
.tran 10p 260n

.control
run
meas tran t_pos trig v(clk) val=$&vhalf rise=1 targ v(cmp) val=$&vhalf rise=1
meas tran t_neg trig v(clk) val=$&vhalf rise=2 targ v(cmpb) val=$&vhalf rise=1
let decision_pos = t_pos * 1e9
let decision_neg = t_neg * 1e9
meas tran charge_pos integ i(vdd_cmp) from=9.95n to=134.95n
let energy = -charge_pos * supply * 1e15
meas tran dip_min min v(xdut.dip)
meas tran din_min min v(xdut.din)
meas tran cmp_after_pos find v(cmp) at=82.5n
meas tran cmp_after_neg find v(cmp) at=207.5n
let held = (cmp_after_pos gt vhalf) and (cmp_after_neg lt vhalf)
let dip_lowest = dip_min
if din_min < dip_min
  let dip_lowest = din_min
end
echo "decision_ns = $&decision_pos"
echo "decision_ns = $&decision_neg"
echo "energy_fj = $&energy"
echo "min_dip_v = $&dip_lowest"
echo "cmp_held = $&held"
.endc
.end
