glosar comparator input offset
.include ../cells/glosar_comparator.spice

.param dvcm=0
.csparam vcm={0.94+dvcm}
.csparam vhalf={vdd/2}

* Supply the comparator
vdd_cmp vdd 0 {vdd}

* Drive the inputs as the DAC does
vinp inp_src 0 dc {0.94+dvcm}
vinn inn_src 0 dc {0.94+dvcm}
* The array couples each source onto a floating top plate, so kickback stays on the plate.
* The 1 Gohm resistors only define the operating point.
cdacp inp_src inp 1.9p
cdacn inn_src inn 1.9p
cparp inp 0 70f
cparn inn 0 70f
rbiasp inp_src inp 1g
rbiasn inn_src inn 1g

* Clock at 8 MHz, two evaluations a transient
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 62.4n 125n)

xdut inp inn cmp cmpb clk 0 0 0 0 0 0 0 0 vdd 0 glosar_comparator

* Load the outputs with the logic input
cloadp cmp 0 5f
cloadn cmpb 0 5f

.save v(cmp)

.control
let low = -0.02
let high = 0.02
let step = 0

* Bisect the differential input, reading the second decision of each transient
while step < 12
  let middle = (low + high) / 2
  let vp = vcm + middle / 2
  let vn = vcm - middle / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  * A 50 ps step gives the same offsets as 10 ps and 20 ps within 0.03 mV, in half the time of 20 ps.
  tran 50p 185n
  meas tran cmp_second find v(cmp) at=180n
  let decided = cmp_second gt vhalf
  set decided_high = $&decided
  setplot const
  if $decided_high gt 0
    let high = middle
  else
    let low = middle
  end
  destroy all
  echo "bisection step $&step: input $&middle V"
  let step = step + 1
end

let offset = (low + high) / 2 * 1000
echo "offset_mv = $&offset"
.endc
.end
