Venquad disabled: supply current with en held low from power-up
.include cells/venquad.spice

* supply, reference and input ramp up together, with vin at vref
.param ramp=10u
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
* So the current is read from 4.9 to 5.0 ms, more than eight of those time constants
* after the ramp, and a read at 2.4 to 2.5 ms must agree with it.
.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd#branch vdd en xdut.ib_a xdut.ib_b xdut.enb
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
print shutdown_current_na early_na vsg_a vsg_b
.endc
.end
