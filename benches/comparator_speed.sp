glosar comparator decision time and energy
.include ../cells/glosar_comparator.spice

.param dvcm=0
.param vcm={0.94+dvcm}
.param vstep=1m
.param trim=0
.csparam vhalf={vdd/2}
.csparam supply={vdd}
.csparam trim_code={trim}
.csparam vstep_value={vstep}

* Supply the comparator alone
vdd_cmp vdd 0 {vdd}

* Drive the inputs as the DAC does, +1 mV for the first cycle and -1 mV for the second
vinp inp_step 0 pwl(0 {vcm+vstep/2} 80n {vcm+vstep/2} 81n {vcm-vstep/2})
vinn inn_step 0 pwl(0 {vcm-vstep/2} 80n {vcm-vstep/2} 81n {vcm+vstep/2})
* Move both steps to the trip point of a trim code, half on each side
vtripp inp_src inp_step dc 0
vtripn inn_src inn_step dc 0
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

* Trim code, signed, as sign and magnitude
vtrim7 trim7 0 {trim < 0 ? vdd : 0}
vtrim6 trim6 0 {vdd * (floor(abs(trim) / 64) - 2 * floor(abs(trim) / 128))}
vtrim5 trim5 0 {vdd * (floor(abs(trim) / 32) - 2 * floor(abs(trim) / 64))}
vtrim4 trim4 0 {vdd * (floor(abs(trim) / 16) - 2 * floor(abs(trim) / 32))}
vtrim3 trim3 0 {vdd * (floor(abs(trim) / 8) - 2 * floor(abs(trim) / 16))}
vtrim2 trim2 0 {vdd * (floor(abs(trim) / 4) - 2 * floor(abs(trim) / 8))}
vtrim1 trim1 0 {vdd * (floor(abs(trim) / 2) - 2 * floor(abs(trim) / 4))}
vtrim0 trim0 0 {vdd * (floor(abs(trim) / 1) - 2 * floor(abs(trim) / 2))}

xdut inp inn cmp cmpb clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 glosar_comparator

* Load the outputs with the logic input
cloadp cmp 0 5f
cloadn cmpb 0 5f

* Start from a held low decision
.ic v(cmp)=0 v(cmpb)={vdd}

.save v(clk) v(cmp) v(cmpb) v(xdut.dip) v(xdut.din) i(vdd_cmp)

.control
* Find the trip point of a nonzero code from the first decision, then step about it
* At the largest codes the trip point moves by about 20 mV, so that +-1 mV about zero would not
* straddle it. The bisection moves the +vstep of the first cycle, and the trip point is where that
* cycle's decision turns.
if trim_code ne 0
  let low = -50e-3
  let high = 50e-3
  let step = 0
  while step lt 13
    let middle = (low + high) / 2
    let half_shift = middle / 2
    alter vtripp dc = $&half_shift
    let half_shift = -middle / 2
    alter vtripn dc = $&half_shift
    tran 10p 40n
    meas tran cmp_first find v(cmp) at=40n
    let decided = cmp_first gt vhalf
    set decided_high = $&decided
    setplot const
    if $decided_high gt 0
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let trip = (low + high) / 2 + vstep_value
  let trip_mv = trip * 1000
  echo "trip_mv = $&trip_mv"
  let half_shift = trip / 2
  alter vtripp dc = $&half_shift
  let half_shift = -trip / 2
  alter vtripn dc = $&half_shift
end

* A 10 ps step gives the decision times of a 2 ps step within 0.3 ps and the energy within 0.05 fJ.
tran 10p 260n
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
