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

* code 6 (0110)
Rtrim3 vss trim3 1k
Rtrim2 vdd trim2 1k
Rtrim1 vdd trim1 1k
Rtrim0 vss trim0 1k

Xdut vin vref vout trim3 trim2 trim1 trim0 vdd vss venquad
Cload vout vss 5p

.option method=gear reltol=1e-4
.control
set num_threads=1
save vout vref vdd vdd#branch xdut.ib_a xdut.ib_b
tran 1u 1.2m 0 2u
let vos = v(vout) - v(vref)
meas tran offset_avg avg vos from=1.0m to=1.2m
meas tran idd_avg avg vdd#branch from=1.0m to=1.2m
let offset_mv = 1000*offset_avg
let idd_ua = -1e6*idd_avg
* live bias: each op-amp's ib diode conducts
let vsg_a_t = v(vdd) - v(xdut.ib_a)
let vsg_b_t = v(vdd) - v(xdut.ib_b)
meas tran vsg_a find vsg_a_t at=1.2m
meas tran vsg_b find vsg_b_t at=1.2m
if vsg_a < 0.5 | vsg_a > 1.6 | vsg_b < 0.5 | vsg_b > 1.6
  echo "error: the bias is not live (vsg_a $&vsg_a, vsg_b $&vsg_b)"
  quit 1
end
print offset_mv idd_ua
.endc
.end
