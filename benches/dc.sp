Venquad idle: output offset and supply current after power-up
.include cells/venquad.spice

* supply, reference and input ramp up together
.param ramp=50u
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vss vss 0 0
Vref ref_source 0 pwl(0 0 {ramp} {vdd/2})
Rref ref_source vref 100
Vin in_source 0 pwl(0 0 {ramp} {vdd/2})
Rin in_source vin 1k

.param code=6
.include benches/pins.spice

Xdut vin vref vout trim3 trim2 trim1 trim0 en vdd vss venquad
Cload vout vss 5p

* The bias core kicks on near 0.9 V of supply. With the default trtol of 7 the step
* control ran into that edge in some mismatch samples and stopped at vref, so the
* truncation error limit is tightened to 1, which costs about 40 % more run time.
.option method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
save vout vref vdd vdd#branch xdut.ib_a xdut.ib_b
tran 1u 1.2m 0 2u

* idle window
let idle_start = 1.0e-3
let idle_end = 1.2e-3

* An aborted transient still leaves a plot, and an avg over a window past its end
* reads 0 without failing, so the run must reach the end of the window first.
let end_time = 0
let end_time = time[length(time) - 1]
if end_time < idle_end - 1e-9
  echo "error: the transient stopped at $&end_time s, before the idle window ends"
  quit 1
end

* A failed meas keeps the value it had, so each figure starts where its check fails.
let offset_avg = 10
let idd_avg = 0
let vsg_a = 0
let vsg_b = 0

* idle figures
let vos = v(vout) - v(vref)
meas tran offset_avg avg vos from=$&idle_start to=$&idle_end
meas tran idd_avg avg vdd#branch from=$&idle_start to=$&idle_end
if abs(offset_avg) > 1 | idd_avg > -1e-6
  echo "error: no idle figures (offset_avg $&offset_avg V, idd_avg $&idd_avg A)"
  quit 1
end
let offset_mv = 1000*offset_avg
let idd_ua = -1e6*idd_avg

* live bias: each op-amp's ib diode conducts
let vsg_a_t = v(vdd) - v(xdut.ib_a)
let vsg_b_t = v(vdd) - v(xdut.ib_b)
meas tran vsg_a find vsg_a_t at=$&idle_end
meas tran vsg_b find vsg_b_t at=$&idle_end
if vsg_a < 0.5 | vsg_a > 1.6 | vsg_b < 0.5 | vsg_b > 1.6
  echo "error: the bias is not live (vsg_a $&vsg_a, vsg_b $&vsg_b)"
  quit 1
end
print offset_mv idd_ua
.endc
.end
