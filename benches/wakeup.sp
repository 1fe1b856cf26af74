Venquad wake-up: vout to 1 mV of its final value after en rises, from three inputs held through power-down
.include cells/venquad.spice

* Three cycles of en low for hold and high for awake. vin moves to the next level as
* en falls: vref + 0.8 V, vref - 0.8 V, then vref + 0.33 V, where section B saturates
* longest. hold is about eight of the slowest passive time constants at slow (585 us),
* so every node has finished drifting towards vin when en rises. The bench checks x of
* section B: it must lie within 10 mV of vin and have moved less than 0.5 mV in the
* last 0.5 ms. At fast the
* switches' leakage holds x 3 to 5 mV above vin at vref - 0.8 V, so 1 mV of vin is out
* of reach there, while the charge that sets the wake-up is in place.
.param ramp=10u edge=1u hold=5m awake=1.5m
.param period={hold+awake}
.param high={vdd/2+0.8} low={vdd/2-0.8} mid={vdd/2+0.33}
.csparam rise_1={hold}
.csparam rise_2={hold+period}
.csparam rise_3={hold+2*period}
.csparam awake={awake}
.csparam stop_at={3*period}

Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vss vss 0 0
Vref ref_source 0 pwl(0 0 {ramp} {vdd/2})
Rref ref_source vref 100
Vin in_source 0 pwl(0 0 {ramp} {high}
+ {period-edge} {high} {period} {low} {2*period-edge} {low} {2*period} {mid})
Rin in_source vin 1k

* The code comes from the trim search of this run's process and passives at 27 C
* and 3.3 V, which benches/trimmed.py runs before it sets code and runs this deck.
.include benches/pins.spice
.param en_rail=0 en_held=0 en_step={vdd} en_at={hold} en_edge={edge}
.param en_width={awake-2*edge} en_period={period}

Xdut vin vref vout trim3 trim2 trim1 trim0 en vdd vss venquad
Cload vout vss 5p

.option method=gear reltol=1e-4
.control
set num_threads=1
save vout vin vref vdd en xdut.xhiq.x xdut.ib_a xdut.ib_b
* a 2 us step bound stalled at typ with a timestep too small at vref's antenna diode
* as en rose the third time; 1 us ran through
tran 1u $&stop_at 0 1u

let last = length(time) - 1
let stopped = time[last]
if stopped < stop_at - 1n
  echo "error: the transient stopped at $&stopped s"
  quit 1
end

let rises = vector(3)
let rises[0] = rise_1
let rises[1] = rise_2
let rises[2] = rise_3
let wake = vector(3)
let drift = vector(3)
let offset = vector(3)
let swing = vector(3)
let vout_ref = v(vout) - v(vref)
let x_vin = v(xdut.xhiq.x) - v(vin)
let vsg_a_t = v(vdd) - v(xdut.ib_a)
let vsg_b_t = v(vdd) - v(xdut.ib_b)
let k = 0
while k < 3
  let rise = rises[k]
  let final_from = rise + awake - 60u
  let final_to = rise + awake - 10u
  let check_at = rise + awake - 200u

  * drift finished just before en rises
  let before = rise - 10u
  let earlier = before - 500u
  let x_left = -10
  let x_then = -10
  meas tran x_left find x_vin at=$&before
  meas tran x_then find x_vin at=$&earlier
  if x_left < -5 | x_then < -5
    echo "error: x of section B not read before en rises at $&rise s"
    quit 1
  end
  if abs(x_left) > 10m | abs(x_left - x_then) > 0.5m
    echo "error: x of section B is $&x_left V from vin ($&x_then V 0.5 ms before) when en rises at $&rise s"
    quit 1
  end
  let offset[k] = 1e3*abs(x_left)
  let drift[k] = 1e3*abs(x_left - x_then)

  * live bias at the end of the cycle
  let vsg_a = -1
  let vsg_b = -1
  meas tran vsg_a find vsg_a_t at=$&final_to
  meas tran vsg_b find vsg_b_t at=$&final_to
  if vsg_a < 0.5 | vsg_a > 1.6 | vsg_b < 0.5 | vsg_b > 1.6
    echo "error: the bias is not live after en rises at $&rise s (vsg_a $&vsg_a, vsg_b $&vsg_b)"
    quit 1
  end

  * final value, settled well before en falls again
  let final = -10
  let early = -10
  meas tran final avg vout from=$&final_from to=$&final_to
  meas tran early find vout at=$&check_at
  if final < -1 | early < -1 | abs(early - final) > 0.2m
    echo "error: vout has not settled in the cycle from $&rise s (final $&final V, $&early V at 200 us before)"
    quit 1
  end

  * last exit from the 1 mV band after en rises
  let vout_error = abs(v(vout) - final)
  let back = -1
  meas tran back when vout_error=1m fall=last from=$&rise to=$&final_from
  if back < 0
    echo "error: no wake-up found in the cycle from $&rise s"
    quit 1
  end
  let wake[k] = 1e6*(back - rise)

  * time outside vref +- 0.9 V, beyond the output's range; zero only when vout
  * never left it, and the later of the exits from above and from below
  let peak = -1
  let above = -1
  let below = -1
  let vout_far = abs(vout_ref)
  meas tran peak max vout_far from=$&rise to=$&final_from
  meas tran above when vout_ref=0.9 fall=last from=$&rise to=$&final_from
  meas tran below when vout_ref=-0.9 rise=last from=$&rise to=$&final_from
  if peak < 0
    echo "error: no vout swing read in the cycle from $&rise s"
    quit 1
  end
  let swing[k] = 0
  if peak > 0.9
    if above < 0 & below < 0
      echo "error: vout left vref +- 0.9 V and no return was found in the cycle from $&rise s"
      quit 1
    end
    let swing[k] = 1e6*(max(above, below) - rise)
  end
  let k = k + 1
end

let wake_high_us = wake[0]
let wake_low_us = wake[1]
let wake_mid_us = wake[2]
let wakeup_us = vecmax(wake)
let outside_us = vecmax(swing)
let x_drift_mv = vecmax(drift)
let x_offset_mv = vecmax(offset)
echo "outside vref +- 0.9 V: $&swing us"
print wakeup_us wake_high_us wake_low_us wake_mid_us outside_us x_offset_mv x_drift_mv
.endc
.end
