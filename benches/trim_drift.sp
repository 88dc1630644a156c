glosar offset trim drift over temperature
.include ../cells/glosar_comparator.spice
.include ../cells/glosar_trimdac.spice

.param dvcm=0
.csparam vcm={0.94+dvcm}
.csparam vhalf={vdd/2}
.csparam supply={vdd}

* Supplies
vdd_cmp vdd 0 {vdd}
vref_bench vref 0 {vref}

* Drive the inputs as the DAC does
vinp inp_src 0 dc {0.94+dvcm}
vinn inn_src 0 dc {0.94+dvcm}
* The array couples each source onto a floating top plate, so kickback and the trim's charge stay on the plate.
* The 1 Gohm resistors only define the operating point.
cdacp inp_src inp 1.9p
cdacn inn_src inn 1.9p
cparp inp 0 70f
cparn inn 0 70f
rbiasp inp_src inp 1g
rbiasn inn_src inn 1g

* Release the bridge nodes, then raise the code's groups
* trk is high through the operating point, so each transient starts from reset bridge nodes.
vtrk trk 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
vtp6 tp6 0 pulse(0 0 8n 100p 100p 1u 2u)
vtp5 tp5 0 pulse(0 0 8n 100p 100p 1u 2u)
vtp4 tp4 0 pulse(0 0 8n 100p 100p 1u 2u)
vtp3 tp3 0 pulse(0 0 8n 100p 100p 1u 2u)
vtp2 tp2 0 pulse(0 0 8n 100p 100p 1u 2u)
vtp1 tp1 0 pulse(0 0 8n 100p 100p 1u 2u)
vtp0 tp0 0 pulse(0 0 8n 100p 100p 1u 2u)
vtn6 tn6 0 pulse(0 0 8n 100p 100p 1u 2u)
vtn5 tn5 0 pulse(0 0 8n 100p 100p 1u 2u)
vtn4 tn4 0 pulse(0 0 8n 100p 100p 1u 2u)
vtn3 tn3 0 pulse(0 0 8n 100p 100p 1u 2u)
vtn2 tn2 0 pulse(0 0 8n 100p 100p 1u 2u)
vtn1 tn1 0 pulse(0 0 8n 100p 100p 1u 2u)
vtn0 tn0 0 pulse(0 0 8n 100p 100p 1u 2u)

* Trim arrays on the two top plates
xtrimp inp tp6 tp5 tp4 tp3 tp2 tp1 tp0 trk vref vdd 0 glosar_trimdac
xtrimn inn tn6 tn5 tn4 tn3 tn2 tn1 tn0 trk vref vdd 0 glosar_trimdac

* Clock at 8 MHz, two evaluations a transient, the first 12 ns after the controls
vclk clk 0 pulse(0 {vdd} 20n 100p 100p 62.4n 125n)

xdut inp inn cmp cmpb clk vdd 0 glosar_comparator

* Load the outputs with the logic input
cloadp cmp 0 5f
cloadn cmpb 0 5f

.save v(cmp)

.control
set num_threads=1

* Search the code at zero input as the calibration does: the sign at code zero, then each magnitude bit MSB first
* A high decision means topp sits above its trip point, so the trim raises topn (sign 1), and the reverse.
let sign = 0
let magnitude = 0
let trial = 0
let weight = 128
while weight gt 0.5
  let code_value = trial * (1 - 2 * sign)

  * Set each group's control on the sign's side
  let bit = 6
  let group_weight = 64
  while bit gt -1
    let raised = floor(trial / group_weight) - 2 * floor(trial / group_weight / 2)
    let level_p = raised * supply * (1 - sign)
    let level_n = raised * supply * sign
    alter vtp$&bit pulse = [ 0 $&level_p 8n 100p 100p 1u 2u ]
    alter vtn$&bit pulse = [ 0 $&level_n 8n 100p 100p 1u 2u ]
    let bit = bit - 1
    let group_weight = group_weight / 2
  end

  * Read the second decision at zero input
  * The step stays at 50 ps, because steps allowed to grow to 1 ns between edges moved the trim's trip points by 0.16 mV.
  tran 50p 203n
  meas tran cmp_second find v(cmp) at=198n
  let decided = cmp_second gt vhalf
  set decided_high = $&decided
  setplot const
  destroy all

  * Take the sign at code zero, then keep each bit while the decision stays the sign's
  if weight gt 64
    let sign = $decided_high
    let sign_decision = $decided_high
  else
    if $decided_high eq sign_decision
      let magnitude = trial
    end
  end
  echo "search: code $&code_value decides $decided_high"
  let weight = weight / 2
  let trial = magnitude + weight
end

* Hold the code found
let trim_code = magnitude * (1 - 2 * sign)
let bit = 6
let group_weight = 64
while bit gt -1
  let raised = floor(magnitude / group_weight) - 2 * floor(magnitude / group_weight / 2)
  let level_p = raised * supply * (1 - sign)
  let level_n = raised * supply * sign
  alter vtp$&bit pulse = [ 0 $&level_p 8n 100p 100p 1u 2u ]
  alter vtn$&bit pulse = [ 0 $&level_n 8n 100p 100p 1u 2u ]
  let bit = bit - 1
  let group_weight = group_weight / 2
end
echo "trim_code = $&trim_code"

* Bisect the residual offset at each temperature, the sample's mismatch kept
* option temp between transients gives the same offsets as separate runs at that temperature with the same seed.
foreach temperature 27 -40 125
  option temp=$temperature
  let temperature_value = $temperature
  set label = room
  if temperature_value lt 0
    set label = cold
  end
  if temperature_value gt 100
    set label = hot
  end
  let low = -0.02
  let high = 0.02
  let step = 0
  while step lt 12
    let middle = (low + high) / 2
    let vp = vcm + middle / 2
    let vn = vcm - middle / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 50p 203n
    meas tran cmp_second find v(cmp) at=198n
    let decided = cmp_second gt vhalf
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
  let residual = (low + high) / 2 * 1000
  let residual_$label = residual
  echo "residual at $temperature C: $&residual mV"
  if low eq -0.02
    echo "residual at $temperature C lies below the window"
    set outside = 1
  end
  if high eq 0.02
    echo "residual at $temperature C lies above the window"
    set outside = 1
  end
end

* Print the residuals and the largest of them
* A residual outside the window is no measurement, so the figures are left out and the run fails.
if $?outside
  echo "residuals not printed: one lies outside the window"
else
  echo "residual_27_mv = $&residual_room"
  echo "residual_cold_mv = $&residual_cold"
  echo "residual_hot_mv = $&residual_hot"
  let residual_worst = abs(residual_room)
  if abs(residual_cold) gt residual_worst
    let residual_worst = abs(residual_cold)
  end
  if abs(residual_hot) gt residual_worst
    let residual_worst = abs(residual_hot)
  end
  echo "residual_worst_mv = $&residual_worst"
end
.endc
.end
