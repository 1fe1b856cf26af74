Venquad brown-out: vdd at 0 V for 10 us with vin and vref held, and the recovery to 1 mV
.include cells/venquad.spice

.param ramp=10u edge=1u dip=10u
.param drop_at=2m stop=2.8m
.csparam drop_at={drop_at}
.csparam back_at={drop_at+edge+dip+edge}
.csparam stop_at={stop}
.csparam edge_dip_mid={edge+dip/2}

Vdd vdd 0 pwl(0 0 {ramp} {vdd}
+ {drop_at} {vdd} {drop_at+edge} 0 {drop_at+edge+dip} 0 {drop_at+edge+dip+edge} {vdd})
Vss vss 0 0
Vref ref_source 0 pwl(0 0 {ramp} {vdd/2})
Rref ref_source vref 100
Vin in_source 0 pwl(0 0 {ramp} {vdd/2})
Rin in_source vin 1k

* The dip comes after vdd_sw has settled, more than seven of its time constants after
* the ramp at every corner (277 us at slow in the shutdown bench), as a brown-out in
* service does.

* The code comes from the trim search of this run's process and passives at 27 C
* and 3.3 V, which benches/trimmed.py runs before it sets code and runs this deck.
* The trim pins follow vdd, so they fall with it during the dip. en comes from its own
* source, rises with the supply ramp and stays high through the dip, so the dip tests
* the start-up branch rather than the enable. With en held high from t = 0 the typ
* run stalled 3.9 us into the ramp on vref's antenna diode.
.include benches/pins.spice
.param en_rail=0 en_held=0 en_step={vdd} en_at=0 en_edge={ramp} en_width=1 en_period=2

Xdut vin vref vout trim3 trim2 trim1 trim0 en vdd vss venquad
Cload vout vss 5p

.option method=gear reltol=1e-4
.control
set num_threads=1
save vout vdd vref en xdut.ib_a xdut.ib_b xdut.vdd_sw trim3 trim2 trim1 trim0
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

* settled value just before the dip
let settled = -1
meas tran settled find v(vout) at=$&drop_at
if settled < 0
  echo "error: no settled value"
  quit 1
end
let vout_error = abs(v(vout) - settled)

* vout back within 1 mV at the end
let left = -1
meas tran left find vout_error at=$&stop_at
if left < 0 | left > 1m
  echo "error: vout has not returned within 1 mV of its settled value ($&left V)"
  quit 1
end

* last exit from the 1 mV band after vdd is back
let back = -1
meas tran back when vout_error=1m fall=last from=$&back_at to=$&stop_at
if back < 0
  echo "error: no recovery found"
  quit 1
end
* en held through the dip
let dip_mid = drop_at + edge_dip_mid
let en_in_dip = -1
meas tran en_in_dip find v(en) at=$&dip_mid
if en_in_dip < 0.9*v(vdd)[last]
  echo "error: en fell during the dip ($&en_in_dip V)"
  quit 1
end


* vdd_sw settled before the dip and held up through it, while the trim pins fell
let sw_early = 10
let sw_before = -10
let drop_early = drop_at - 100u
meas tran sw_early find v(xdut.vdd_sw) at=$&drop_early
meas tran sw_before find v(xdut.vdd_sw) at=$&drop_at
let sw_move_mv = 1e3*abs(sw_before - sw_early)
if sw_move_mv > 1
  echo "error: vdd_sw is still settling at the dip (it moved $&sw_move_mv mV in 100 us)"
  quit 1
end
let sw_in_dip = -1
let trim_in_dip = 10
let pins_t = max(max(v(trim0), v(trim1)), max(v(trim2), v(trim3)))
meas tran sw_in_dip find v(xdut.vdd_sw) at=$&dip_mid
meas tran trim_in_dip find pins_t at=$&dip_mid
* While a trim pin passes mid-rail its input inverter conducts from vdd_sw to vss, which
* takes about 0.5 V off vdd_sw at slow; the switches' n-wells must still stay above the
* highest filter node, vref + 0.8 V.
let vref_before = -1
meas tran vref_before find v(vref) at=$&drop_at
if vref_before < 0
  echo "error: no vref level before the dip"
  quit 1
end
if sw_in_dip < vref_before + 0.8 | trim_in_dip > 0.1
  echo "error: vdd_sw did not hold or the trim pins did not fall in the dip (vdd_sw $&sw_in_dip V, pins $&trim_in_dip V)"
  quit 1
end

let brownout_recovery_us = 1e6*(back - back_at)
print brownout_recovery_us en_in_dip sw_in_dip
.endc
.end
