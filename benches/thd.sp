Venquad distortion: 2 kHz at 1.5 Vpp out, at code 3, the worst of the 16 codes at slow
.include cells/venquad.spice

* 0.794 V in gives 0.75 V peak out through the 0.945 passband gain at 2 kHz
.param ramp=10u start=1m amplitude=0.794
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vss vss 0 0
Vref ref_source 0 pwl(0 0 {ramp} {vdd/2})
Rref ref_source vref 100
Vin_dc in_dc 0 pwl(0 0 {ramp} {vdd/2})
Vin_sine in_source in_dc sin(0 {amplitude} 2k {start})
Rin in_source vin 1k

* code 3 (0011): a sweep of all codes at slow read -79.4 dB here, -80 to -83 dB at
* codes 1 to 7 and -89 to -110 dB at the others
.param code=3
.include benches/pins.spice

Xdut vin vref vout trim3 trim2 trim1 trim0 en vdd vss venquad
Cload vout vss 5p

.option method=gear reltol=1e-5
.control
set num_threads=1
save vout vref vdd xdut.ib_a xdut.ib_b
tran 0.2u 4m 0 0.5u
* the run must reach its end, and a failed meas keeps its old value
let end_time = time[length(time) - 1]
if end_time < 4m - 1n
  echo "error: the transient stopped at $&end_time s"
  quit 1
end
let vsg_a = 0
let vsg_b = 0

* live bias: each op-amp's ib diode conducts
let vsg_a_t = v(vdd) - v(xdut.ib_a)
let vsg_b_t = v(vdd) - v(xdut.ib_b)
meas tran vsg_a find vsg_a_t at=4m
meas tran vsg_b find vsg_b_t at=4m
if vsg_a < 0.5 | vsg_a > 1.6 | vsg_b < 0.5 | vsg_b > 1.6
  echo "error: the bias is not live (vsg_a $&vsg_a, vsg_b $&vsg_b)"
  quit 1
end
let vout_ref = v(vout) - v(vref)
wrdata sine.txt vout_ref
.endc
.end
