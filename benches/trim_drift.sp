glosar comparator trim code held over temperature
.include ../cells/glosar_comparator.spice

.param dvcm=0
.param applied=18m
.param search=1
.param code=0
.csparam vcm={0.94+dvcm}
.csparam vhalf={vdd/2}
.csparam supply={vdd}
.csparam applied_offset={applied}
.csparam searching={search}
.csparam held_code={code}

* Supply the comparator
vdd_cmp vdd 0 {vdd}

* Drive the inputs as comparator_trim does, with the applied offset on inp
vinp inp_src 0 dc {0.94+dvcm+applied}
vinn inn_src 0 dc {0.94+dvcm}
cdacp inp_src inp 1.9p
cdacn inn_src inn 1.9p
cparp inp 0 70f
cparn inn 0 70f
rbiasp inp_src inp 1g
rbiasn inn_src inn 1g

* Clock as in comparator_trim
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 10n 72.5n)

* Trim code, sign and magnitude
vtrim7 trim7 0 dc 0
vtrim6 trim6 0 dc 0
vtrim5 trim5 0 dc 0
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0

xdut inp inn cmp cmpb clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 glosar_comparator

* Load the outputs with the logic input
cloadp cmp 0 5f
cloadn cmpb 0 5f

.save v(cmp)

.control
let code = held_code
let negative = 0
let magnitude = abs(code)

* Search the code as the calibration does: the sign at code zero, then each magnitude bit from the top,
* each kept while the comparator at zero input still decides the way of the applied offset
if searching ne 0
  let code = 0
  let bit = 7
  while bit ge 0
    let magnitude = abs(code)
    let negative = code lt 0
    let level = supply * negative
    alter vtrim7 dc = $&level
    let position = 0
    while position lt 7
      let weight = 2^position
      let level = supply * (floor(magnitude / weight) - 2 * floor(magnitude / (2 * weight)))
      set position_number = $&position
      alter vtrim$position_number dc = $&level
      let position = position + 1
    end
    let vp = vcm + applied_offset
    alter vinp dc = $&vp
    alter vinn dc = $&vcm
    tran 50p 84.5n
    meas tran cmp_second find v(cmp) at=84n
    let decided = cmp_second gt vhalf
    set decided_high = $&decided
    setplot const
    destroy all
    if bit eq 7
      let sign = 1
      if $decided_high eq 0
        let sign = -1
      end
    else
      if ($decided_high gt 0) ne (sign gt 0)
        let code = code - sign * 2^bit
      end
    end
    if bit gt 0
      let code = code + sign * 2^(bit - 1)
    end
    let bit = bit - 1
  end
  echo "trim_code = $&code"
end

* Hold the code
let magnitude = abs(code)
let negative = code lt 0
let level = supply * negative
alter vtrim7 dc = $&level
let position = 0
while position lt 7
  let weight = 2^position
  let level = supply * (floor(magnitude / weight) - 2 * floor(magnitude / (2 * weight)))
  set position_number = $&position
  alter vtrim$position_number dc = $&level
  let position = position + 1
end

* Bisect the residual offset, applied offset included
let low = -20e-3
let high = 20e-3
let step = 0
while step lt 11
  let middle = (low + high) / 2
  let vp = vcm + applied_offset + middle / 2
  let vn = vcm - middle / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 50p 84.5n
  meas tran cmp_second find v(cmp) at=84n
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
echo "held_code = $&code"
echo "residual_mv = $&residual"
.endc
.end
