glosar comparator offset trim
.include ../cells/glosar_comparator.spice

.param dvcm=0
.csparam vcm={0.94+dvcm}
.csparam vhalf={vdd/2}
.csparam supply={vdd}

* Supply the comparator
vdd_cmp vdd 0 {vdd}

* Drive the inputs as comparator_offset does
vinp inp_src 0 dc {0.94+dvcm}
vinn inn_src 0 dc {0.94+dvcm}
cdacp inp_src inp 1.9p
cdacn inn_src inn 1.9p
cparp inp 0 70f
cparn inn 0 70f
rbiasp inp_src inp 1g
rbiasn inn_src inn 1g

* Clock with the converter's 62.4 ns reset, two evaluations a transient
* The evaluation phase is cut from 62.4 ns to 10 ns, which a decision needs less than 3 ns of, so that a
* transient takes half the time.
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 10n 72.5n)

* Trim code, sign and magnitude, altered between transients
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
* Codes in the order measured: zero, then on each side each magnitude bit alone, with 31 and 63 measured
* before the two largest bits, and the largest code
* Each bisection starts at the offset that the codes measured before predict, so that few steps are needed.
compose magnitudes values 0 1 2 4 8 16 32 31 63 64 127 1 2 4 8 16 32 31 63 64 127
compose negative values 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1
let offsets = magnitudes * 0
let resolution = 0.03e-3
let widenings = 0
let count = length(magnitudes)
let index = 0

while index lt count
  let magnitude = magnitudes[index]
  let code = magnitude * (1 - 2 * negative[index])

  * Set the code on the trim sources
  let level = supply * negative[index]
  alter vtrim7 dc = $&level
  let bit = 0
  while bit lt 7
    let weight = 2^bit
    let level = supply * (floor(magnitude / weight) - 2 * floor(magnitude / (2 * weight)))
    set bit_number = $&bit
    alter vtrim$bit_number dc = $&level
    let bit = bit + 1
  end

  * Predict the offset from the codes measured before
  * The largest codes add capacitance to one side only and so move the offset less than the sum of their
  * bits; the prediction for 63 and 127 scales by the shortfall found at 31 and 63.
  let half = 1e-3
  let centre = offsets[0]
  if index eq 0
    let half = 5e-3
  end
  if (magnitude eq 2) or (magnitude eq 4) or (magnitude eq 8) or (magnitude eq 16) or (magnitude eq 32)
    let centre = offsets[0] + 2 * (offsets[index - 1] - offsets[0])
  end
  if magnitude eq 31
    let sum = 0
    let previous = index - 6
    while previous lt index - 1
      let sum = sum + offsets[previous] - offsets[0]
      let previous = previous + 1
    end
    let centre = offsets[0] + sum
    let shortfall = 1
  end
  if magnitude eq 63
    let shortfall = (offsets[index - 1] - offsets[0]) / sum
    let centre = offsets[index - 1] + shortfall * (offsets[index - 2] - offsets[0])
  end
  if magnitude eq 64
    let centre = offsets[index - 1] + offsets[index - 8] - offsets[0]
  end
  if magnitude eq 127
    let shortfall = (offsets[index - 2] - offsets[0]) / (offsets[index - 3] + offsets[index - 4] - 2 * offsets[0])
    let centre = offsets[index - 2] + shortfall^2 * (offsets[index - 1] - offsets[0])
  end
  if magnitude gt 1
    let half = 0.2e-3 + 0.05 * abs(centre - offsets[0])
  end

  * Mirror the positive side's offsets for the negative side
  if index gt 10
    let centre = 2 * offsets[0] - offsets[index - 10]
    let half = 0.1e-3 + 0.02 * abs(centre - offsets[0])
  end

  * Bisect the differential input, reading the second decision of each transient
  * A result at the edge of its window may lie outside it, so the window is moved to that edge
  * and doubled, at most three times.
  let attempt = 0
  let searching = 1
  while searching gt 0
    let low = centre - half
    let high = centre + half
    let steps = ceil(log(2 * half / resolution) / log(2))
    let step = 0
    while step lt steps
      let middle = (low + high) / 2
      let vp = vcm + middle / 2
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
    let found = (low + high) / 2
    let searching = 0
    let edge = 1.5 * resolution
    if (found lt centre - half + edge) or (found gt centre + half - edge)
      let searching = 1
      let edge_low = centre - half
      let edge_high = centre + half
      if found gt centre
        let centre = edge_high
      else
        let centre = edge_low
      end
      let half = 2 * half
      let attempt = attempt + 1
      let widenings = widenings + 1
      if attempt gt 3
        let searching = 0
      end
    end
  end
  let offsets[index] = found
  let found_mv = found * 1000
  if attempt gt 3
    echo "trim code $&code: offset outside the widened window"
  else
    echo "trim code $&code: offset $&found_mv mV"
  end
  let index = index + 1
end
echo "trim windows widened $&widenings times"
.endc
.end
