Venquad disabled: supply current with en held low from power-up
.include cells/venquad.spice

* supply, reference and input ramp up together, with vin at vref
.param ramp=10u
.csparam ramp={ramp}
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vss vss 0 0
Vref ref_source 0 pwl(0 0 {ramp} {vdd/2})
Rref ref_source vref 100
Vin in_source 0 pwl(0 0 {ramp} {vdd/2})
Rin in_source vin 1k

* en low from its own source; the trim pins only set which inverters leak
.param code=6
.include benches/pins.spice
.param en_rail=0 en_held=0

Xdut vin vref vout trim3 trim2 trim1 trim0 en vdd vss venquad
Cload vout vss 5p

* After the ramp the filter's nodes drift into place through its resistors, with time
* constants up to about 490 us at typ and 585 us at slow, and their junctions to vdd
* carry the drift as supply current (11 pA at 0.5 ms at typ, against 6 pA of leakage).
* vdd_sw's capacitor charges through its resistor too, 430 nA at first and falling with
* the RC's time constant (197 us at typ, 277 us at slow, as measured here). So the current is read from
* 4.9 to 5.0 ms, more than eight of the node time constants after the ramp, and a read
* at 2.4 to 2.5 ms must agree with it. The bench measures the vdd_sw time constant of
* its own run, from the gap vdd - vdd_sw falling from vdd/e to vdd/e^3, and fails if
* the read starts less than seven of them after the ramp.
.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd#branch vdd en xdut.ib_a xdut.ib_b xdut.enb xdut.vdd_sw
tran 1u 5.0m 0 5u

let end_time = time[length(time) - 1]
if end_time < 5.0m - 1n
  echo "error: the transient stopped at $&end_time s"
  quit 1
end

let early = 1
let idd_read = 1
meas tran early avg vdd#branch from=2.4m to=2.5m
meas tran idd_read avg vdd#branch from=4.9m to=5.0m
if early > 0.5 | idd_read > 0.5
  echo "error: no supply current read (early $&early A, late $&idd_read A)"
  quit 1
end
let shutdown_current_na = -1e9*idd_read
let early_na = -1e9*early
if abs(early_na - shutdown_current_na) > max(0.2*shutdown_current_na, 0.5)
  echo "error: the supply current is still settling ($&early_na nA at 2.5 ms, $&shutdown_current_na nA at 5 ms)"
  quit 1
end

* vdd_sw's time constant in this run, and the read's start in units of it
let vdd_end = v(vdd)[length(time) - 1]
let gap = v(vdd) - v(xdut.vdd_sw)
let gap_e1 = vdd_end*exp(-1)
let gap_e3 = vdd_end*exp(-3)
let t_e1 = -1
let t_e3 = -1
meas tran t_e1 when gap=$&gap_e1 fall=1
meas tran t_e3 when gap=$&gap_e3 fall=1
if t_e1 <= 0 | t_e3 <= t_e1
  echo "error: vdd_sw's time constant was not measured (t_e1 $&t_e1 s, t_e3 $&t_e3 s)"
  quit 1
end
let vdd_sw_tau_us = 1e6*(t_e3 - t_e1)/2
let read_taus = (4.9m - ramp)/(1e-6*vdd_sw_tau_us)
if read_taus < 7
  echo "error: the current is read $&read_taus vdd_sw time constants after the ramp, under seven"
  quit 1
end

* disabled: en and enb at their levels, both ib lines at vdd
let last = length(time) - 1
let en_v = v(en)[last]
let enb_v = v(xdut.enb)[last]
let vsg_a = v(vdd)[last] - v(xdut.ib_a)[last]
let vsg_b = v(vdd)[last] - v(xdut.ib_b)[last]
if en_v > 0.1 | enb_v < v(vdd)[last] - 0.1
  echo "error: the enable is not low (en $&en_v V, enb $&enb_v V)"
  quit 1
end
print shutdown_current_na early_na vsg_a vsg_b vdd_sw_tau_us read_taus
.endc
.end
