Venquad overload: vin at vss and then at vdd for 1 ms each through its 1 kohm, and the recovery to 1 mV
.include cells/venquad.spice

.param ramp=10u edge=1u hold=1m
.param low_at=600u high_at=2200u stop=3800u
.csparam low_release={low_at+hold}
.csparam high_at={high_at}
.csparam high_release={high_at+hold}
.csparam stop_at={stop}
.csparam low_at={low_at}

Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vss vss 0 0
Vref ref_source 0 pwl(0 0 {ramp} {vdd/2})
Rref ref_source vref 100
Vin in_source 0 pwl(0 0 {ramp} {vdd/2}
+ {low_at} {vdd/2} {low_at+edge} 0 {low_at+hold} 0 {low_at+hold+edge} {vdd/2}
+ {high_at} {vdd/2} {high_at+edge} {vdd} {high_at+hold} {vdd} {high_at+hold+edge} {vdd/2})
Rin in_source vin 1k

* The code comes from the trim search of this run's process and passives at 27 C
* and 3.3 V, which benches/trimmed.py runs before it sets code and runs this deck.
.include benches/pins.spice

Xdut vin vref vout trim3 trim2 trim1 trim0 en vdd vss venquad
Cload vout vss 5p

.option method=gear reltol=1e-4
.control
set num_threads=1
save vout vdd xdut.ib_a xdut.ib_b trim3 trim2 trim1 trim0
tran 0.5u $&stop_at 0 1u

let last = length(time) - 1
let stopped = time[last]
if stopped < stop_at - 1n
  echo "error: the transient stopped at $&stopped s"
  quit 1
end

* live bias: each op-amp's ib diode conducts
let vsg_a = -1
let vsg_b = -1
let vsg_a_t = v(vdd) - v(xdut.ib_a)
let vsg_b_t = v(vdd) - v(xdut.ib_b)
meas tran vsg_a find vsg_a_t at=$&stop_at
meas tran vsg_b find vsg_b_t at=$&stop_at
if vsg_a < 0.5 | vsg_a > 1.6 | vsg_b < 0.5 | vsg_b > 1.6
  echo "error: the bias is not live (vsg_a $&vsg_a, vsg_b $&vsg_b)"
  quit 1
end

* trim pins at their code
let trim_error = vector(4)
let trim_error[0] = abs(v(trim0)[last] - trim0_rail*v(vdd)[last])
let trim_error[1] = abs(v(trim1)[last] - trim1_rail*v(vdd)[last])
let trim_error[2] = abs(v(trim2)[last] - trim2_rail*v(vdd)[last])
let trim_error[3] = abs(v(trim3)[last] - trim3_rail*v(vdd)[last])
if vecmax(trim_error) > 10m
  echo "error: a trim pin is $&vecmax(trim_error) V off its level"
  quit 1
end

* settled value just before the first overload
let settled = -1
meas tran settled find v(vout) at=$&low_at
if settled < 0
  echo "error: no settled value"
  quit 1
end
let vout_error = abs(v(vout) - settled)

* vout back within 1 mV before the next overload and at the end
let left_low = -1
let left_high = -1
meas tran left_low find vout_error at=$&high_at
meas tran left_high find vout_error at=$&stop_at
if left_low < 0 | left_low > 1m | left_high < 0 | left_high > 1m
  echo "error: vout has not returned within 1 mV of its settled value ($&left_low V, $&left_high V)"
  quit 1
end

* last exit from the 1 mV band after each release
let back_low = -1
let back_high = -1
meas tran back_low when vout_error=1m fall=last from=$&low_release to=$&high_at
meas tran back_high when vout_error=1m fall=last from=$&high_release to=$&stop_at
if back_low < 0 | back_high < 0
  echo "error: no recovery found (back_low $&back_low, back_high $&back_high)"
  quit 1
end
let low_us = 1e6*(back_low - low_release)
let high_us = 1e6*(back_high - high_release)
let recovery = vector(2)
let recovery[0] = low_us
let recovery[1] = high_us
let overload_recovery_us = vecmax(recovery)
echo "recovery from vss $&low_us us, from vdd $&high_us us"
print overload_recovery_us
.endc
.end
