* the including deck supplies .param stored=0 (the value that the read cell holds, which sets the
* initial conditions, DOUT starting at the other value), the source vrl that drives RL through
* its load, the nodes SAE, BL, BLB and DOUT, and the .csparam values vhalf, wmax, redge, rlend,
* tstep, tstop and steps

.control

* search state lives in the const plot, which outlasts each transient
setplot const
let rail = 2 * vhalf
let low = -1
let high = 1
let low_split = 0
let high_split = 0
let fall_delay = 0
let rise_delay = 0
let loaded = 0

* steps -2 and -1 check both ends, then bisection on the knob
* a negative knob reads a stored 0 onto BL, a positive one a stored 1 onto BLB, and its size is
* the time that RL is high, ending at rlend
let step = -2
while step < steps
  if step = -2
    let input = low
  else
    if step = -1
      let input = high
    else
      let input = (low + high) / 2
    end
  end

  * new initial conditions need a reset, which also restores vrl. A knob of 0 reads no cell
  * and counts as a stored 1, so the first midpoint follows the high end without one
  let stored = input ge 0
  if stored ne loaded
    alterparam stored = $&stored
    reset
    setplot const
    let loaded = stored
  end

  * below three edges the pulse shrinks in height too, so the split goes to zero with the knob
  let width = abs(input) * wmax
  if width < 1e-12
    alter @vrl[pwl] = [ 0 0 $&rlend 0 ]
  else
    let ramp = width / 3
    if ramp > redge
      let ramp = redge
    end
    let level = rail * ramp / redge
    let start = rlend - width
    let top = start + ramp
    let drop = rlend - ramp
    alter @vrl[pwl] = [ 0 0 $&start 0 $&top $&level $&drop $&level $&rlend 0 ]
  end

  save v(sae) v(bl) v(blb) v(dout)
  tran $&tstep $&tstop

  * a measure that finds nothing leaves these at -1
  let sense = -1
  let delay = -1
  meas tran sense when v(sae)=$&vhalf rise=1 > /dev/null
  if sense < 0
    echo "error: SAE never rises at knob $&input"
    quit 1
  end
  meas tran line find v(bl) at=$&sense > /dev/null
  meas tran line_bar find v(blb) at=$&sense > /dev/null
  let split = line - line_bar
  let final = v(dout)[length(v(dout)) - 1]
  if step < 0
    meas tran delay trig v(sae) val=$&vhalf rise=1 targ v(dout) val=$&vhalf cross=1 > /dev/null
  end
  set split = "$&split"
  set final = "$&final"
  set delay = "$&delay"
  setplot const
  destroy all
  let split = $split
  let final = $final
  let delay = $delay

  if step < 0
    if step = -2
      if final > 0.2 * rail
        echo "error: DOUT is $&final V after a split of $&split V, no 0 at the low end"
        quit 1
      end
      let low_split = split
      let fall_delay = delay
    else
      if final < 0.8 * rail
        echo "error: DOUT is $&final V after a split of $&split V, no 1 at the high end"
        quit 1
      end
      let high_split = split
      let rise_delay = delay
    end
    if delay < 0
      echo "error: DOUT has no edge at knob $&input"
      quit 1
    end
  else
    if final > vhalf
      let high = input
      let high_split = split
    else
      let low = input
      let low_split = split
    end
  end
  let step = step + 1
end

* the split grows with the knob, so a bracket that shrinks is a broken search. Where the flip sits
* at a knob of 0, both ends see the same residual split to within a few microvolts
if low_split > high_split + 10e-6
  echo "error: splits of $&low_split V and $&high_split V do not bracket the flip"
  quit 1
end

* the slower of the two reads at the ends of the range
let decision_fall_ns = fall_delay * 1e9
let decision_rise_ns = rise_delay * 1e9
let decision_ns = decision_fall_ns
if decision_rise_ns > decision_fall_ns
  let decision_ns = decision_rise_ns
end
let offset_mv = 500 * (low_split + high_split)
let offset_magnitude_mv = abs(offset_mv)
echo "decision_fall_ns = $&decision_fall_ns"
echo "decision_rise_ns = $&decision_rise_ns"
echo "decision_ns = $&decision_ns"
echo "offset_mv = $&offset_mv"
echo "offset_magnitude_mv = $&offset_magnitude_mv"
.endc
