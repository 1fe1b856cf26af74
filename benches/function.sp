Venquad from power-up: a 1 V input step from vref - 0.5 V to vref + 0.5 V
.include cells/venquad.spice

.param ramp=10u step_at=2m stop=2.6m
.csparam step_at={step_at}
.csparam stop_at={stop}
* The step comes after vdd_sw has settled: the switches' supply charges through its
* RC with a time constant of 197 us at typ and 277 us at slow (shutdown bench), so 2 ms is more than
* seven of them at every corner, and the bench checks it before the step.
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vss vss 0 0
Vref ref_source 0 pwl(0 0 {ramp} {vdd/2})
Rref ref_source vref 100
Vin in_source 0 pwl(0 0 {ramp} {vdd/2-0.5} {step_at} {vdd/2-0.5} {step_at+1u} {vdd/2+0.5})
Rin in_source vin 1k

.param code=6
.include benches/pins.spice

Xdut vin vref vout trim3 trim2 trim1 trim0 en vdd vss venquad
Cload vout vss 5p

.option method=gear reltol=1e-4
.control
set num_threads=1
save vout vref in_source vdd xdut.ib_a xdut.ib_b xdut.vdd_sw
tran 0.5u $&stop_at 0 1u
* the run must reach its end, and a failed meas keeps its old value
let end_time = time[length(time) - 1]
if end_time < stop_at - 1n
  echo "error: the transient stopped at $&end_time s"
  quit 1
end
let vsg_a = 0
let vsg_b = 0

* live bias: each op-amp's ib diode conducts
let vsg_a_t = v(vdd) - v(xdut.ib_a)
let vsg_b_t = v(vdd) - v(xdut.ib_b)
meas tran vsg_a find vsg_a_t at=$&stop_at
meas tran vsg_b find vsg_b_t at=$&stop_at
if vsg_a < 0.5 | vsg_a > 1.6 | vsg_b < 0.5 | vsg_b > 1.6
  echo "error: the bias is not live (vsg_a $&vsg_a, vsg_b $&vsg_b)"
  quit 1
end

* vdd_sw settled before the step: it moves less than 1 mV in the last 100 us
let sw_before = 0
let sw_at = 10
let sw_drop_t = v(vdd) - v(xdut.vdd_sw)
let step_early = step_at - 100u
meas tran sw_before find v(xdut.vdd_sw) at=$&step_early
meas tran sw_at find v(xdut.vdd_sw) at=$&step_at
let sw_drop = 10
meas tran sw_drop find sw_drop_t at=$&step_at
let sw_move_mv = 1e3*abs(sw_at - sw_before)
let sw_drop_mv = 1e3*sw_drop
if sw_move_mv > 1
  echo "error: vdd_sw is still settling at the step (it moved $&sw_move_mv mV in 100 us)"
  quit 1
end
* the switches' leakage across the RC, about 2 nA at fast, drops a few millivolts
if sw_drop_mv > 50
  echo "error: vdd_sw sits $&sw_drop_mv mV under vdd"
  quit 1
end
print sw_move_mv sw_drop_mv
let vout_ref = v(vout) - v(vref)
let vin_ref = v(in_source) - v(vref)
wrdata step.txt vin_ref vout_ref
.endc
.end
