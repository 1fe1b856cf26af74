Venquad bias start-up with both op-amps as its load, from the supply ramp and from en
* The live-state currents come from an operating point forced onto the
* conducting state, so a bias that never leaves zero current cannot match them.
* Each op-amp draws a fixed multiple of its ib, so its own supply current
* tells what the bias gives it. error_pct is the worse of the two starts.

Vdd vdd 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
Vdd_a vdd_a 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
Vdd_b vdd_b 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
Vss vss 0 0
Vmid mid_source 0 dc {vdd/2} pwl(0 0 {ramp_us*1u} {vdd/2})
Rmid mid_source mid 100

* carries the ramp time into .control
Vramp ramp_node 0 {ramp_us}

* en strapped to vdd for the supply start
.param code=0
.include benches/pins.spice

Xtrim trim3 trim2 trim1 trim0 en t3 t2 t1 t0 tb3 tb2 tb1 tb0 en_on enb vdd_sw vdd vss control
Xbias ib_a ib_b en_on enb vdd vss bias
Xamp_a mid out_a out_a ib_a enb vdd_a vss opamp
Xamp_b mid out_b out_b ib_b enb vdd_b vss opamp
Cload_a out_a vss 5p
Cload_b out_b vss 5p

.nodeset v(xbias.vbn)=0.9 v(xbias.vbp)=2.2 v(en_on)={vdd} v(enb)=0
.option method=gear reltol=1e-4
.control
set num_threads=1
save i(Vdd_a) i(Vdd_b) v(ramp_node) v(vdd)
op
let live_a = -i(Vdd_a)
let live_b = -i(Vdd_b)
let supply = v(vdd)
let t_20 = v(ramp_node)*1e-6 + 20e-6
let t_end = v(ramp_node)*1e-6 + 40e-6
let en_at = v(ramp_node)*1e-6 + 200e-6
let en_20 = en_at + 20e-6
let en_end = en_at + 40e-6
let en_stop = en_end + 2e-6
if live_a < 50e-6 | live_b < 50e-6
  echo "error: no conducting state found for the live-state reference"
  quit 1
end

* supply start. Without a step bound the 1 us ramp stalled at slow with a timestep
* too small at mid, and with a bound of 50 us so did the 1 ms ramp at fast with the
* start-up branch open; a twentieth of the ramp, at most 5 us, ran through both.
let step_bound = v(ramp_node)*1e-6/20
if step_bound > 5u
  let step_bound = 5u
end
tran 0.2u $&op1.t_end 0 $&op1.step_bound
let ia = -i(Vdd_a)
let ib = -i(Vdd_b)
let ia_20 = -1
let ib_20 = -1
let ia_end = -1
let ib_end = -1
meas tran ia_20 find ia at=$&op1.t_20
meas tran ib_20 find ib at=$&op1.t_20
meas tran ia_end find ia at=$&op1.t_end
meas tran ib_end find ib at=$&op1.t_end
if ia_20 < 0 | ib_20 < 0 | ia_end < 0 | ib_end < 0
  echo "error: a supply-start current is missing"
  quit 1
end
let errors = vector(4)
let errors[0] = abs(ia_20 - op1.live_a)/op1.live_a
let errors[1] = abs(ib_20 - op1.live_b)/op1.live_b
let errors[2] = abs(ia_end - op1.live_a)/op1.live_a
let errors[3] = abs(ib_end - op1.live_b)/op1.live_b
let supply_error_pct = 100*vecmax(errors)

* start from en, 200 us after the supply ramp, with the supply up
alterparam en_rail=0
alterparam en_held=0
alterparam en_step=$&op1.supply
alterparam en_at=$&op1.en_at
reset
tran 0.2u $&op1.en_stop
let ia = -i(Vdd_a)
let ib = -i(Vdd_b)
let ia_off = -1
let ia_20 = -1
let ib_20 = -1
let ia_end = -1
let ib_end = -1
meas tran ia_off find ia at=$&op1.en_at
meas tran ia_20 find ia at=$&op1.en_20
meas tran ib_20 find ib at=$&op1.en_20
meas tran ia_end find ia at=$&op1.en_end
meas tran ib_end find ib at=$&op1.en_end
* the disabled current can read a few picoamperes of either sign, so only the -1 A
* placeholder marks it missing
if ia_off < -0.5 | ia_20 < 0 | ib_20 < 0 | ia_end < 0 | ib_end < 0
  echo "error: an en-start current is missing"
  quit 1
end
let errors = vector(4)
let errors[0] = abs(ia_20 - op1.live_a)/op1.live_a
let errors[1] = abs(ib_20 - op1.live_b)/op1.live_b
let errors[2] = abs(ia_end - op1.live_a)/op1.live_a
let errors[3] = abs(ib_end - op1.live_b)/op1.live_b
let en_error_pct = 100*vecmax(errors)
let disabled_a_na = 1e9*ia_off

let supply_error_pct = tran1.supply_error_pct
let error_pct = max(supply_error_pct, en_error_pct)
let live_a_ua = 1e6*op1.live_a
let live_b_ua = 1e6*op1.live_b
print error_pct supply_error_pct en_error_pct disabled_a_na live_a_ua live_b_ua
.endc
.end
