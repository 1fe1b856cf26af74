Venquad bias start-up with both op-amps as its load
* The live-state currents come from an operating point forced onto the
* conducting state, so a bias that never leaves zero current cannot match them.
* Each op-amp draws a fixed multiple of its ib, so its own supply current
* tells what the bias gives it.

Vdd vdd 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
Vdd_a vdd_a 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
Vdd_b vdd_b 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
Vss vss 0 0
Vmid mid_source 0 dc {vdd/2} pwl(0 0 {ramp_us*1u} {vdd/2})
Rmid mid_source mid 100

* carries the ramp time into .control
Vramp ramp_node 0 {ramp_us}

Xbias ib_a ib_b vdd vss bias
Xamp_a mid out_a out_a ib_a vdd_a vss opamp
Xamp_b mid out_b out_b ib_b vdd_b vss opamp
Cload_a out_a vss 5p
Cload_b out_b vss 5p

.nodeset v(xbias.vbn)=0.9 v(xbias.vbp)=2.2
.option method=gear reltol=1e-4
.control
set num_threads=1
save i(Vdd_a) i(Vdd_b) v(ramp_node)
op
let live_a = -i(Vdd_a)
let live_b = -i(Vdd_b)
let t_20 = v(ramp_node)*1e-6 + 20e-6
let t_end = v(ramp_node)*1e-6 + 40e-6
if live_a < 50e-6 | live_b < 50e-6
  echo "error: no conducting state found for the live-state reference"
  quit 1
end
tran 0.2u $&op1.t_end
let ia = -i(Vdd_a)
let ib = -i(Vdd_b)
meas tran ia_20 find ia at=$&op1.t_20
meas tran ib_20 find ib at=$&op1.t_20
meas tran ia_end find ia at=$&op1.t_end
meas tran ib_end find ib at=$&op1.t_end
let errors = vector(4)
let errors[0] = abs(ia_20 - op1.live_a)/op1.live_a
let errors[1] = abs(ib_20 - op1.live_b)/op1.live_b
let errors[2] = abs(ia_end - op1.live_a)/op1.live_a
let errors[3] = abs(ib_end - op1.live_b)/op1.live_b
let error_pct = 100*vecmax(errors)
let live_a_ua = 1e6*op1.live_a
let live_b_ua = 1e6*op1.live_b
print error_pct live_a_ua live_b_ua
.endc
.end
