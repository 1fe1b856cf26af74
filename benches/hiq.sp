Venquad section B alone: peak gain, driven through 100 ohm and loaded by the ADC
.include cells/section_hiq.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref_source 0 {vdd/2}
Rref ref_source vref 100
Vin in_source 0 dc {vdd/2} ac 1
Rin in_source in 100

* code 6, as the trim search picks at typ
.param code=6
.include benches/pins.spice

Xbias ib_a ib_b en_on enb vdd vss bias
Xtrim trim3 trim2 trim1 trim0 en t3 t2 t1 t0 tb3 tb2 tb1 tb0 en_on enb vdd_sw vdd vss control
Xhiq in out vref ib_b enb t3 t2 t1 t0 tb3 tb2 tb1 tb0 vdd_sw vdd vss section_hiq
Cload out vss 5p
Cwire_ib_a ib_a vss 100f
Cwire_t3 t3 vss 200f
Cwire_t2 t2 vss 200f
Cwire_t1 t1 vss 200f
Cwire_t0 t0 vss 200f
Cwire_tb3 tb3 vss 200f
Cwire_tb2 tb2 vss 200f
Cwire_tb1 tb1 vss 200f
Cwire_tb0 tb0 vss 200f
Cwire_en_on en_on vss 100f
Cwire_enb enb vss 300f

* the bias's other output, which feeds section A in the filter
Rload_a vdd ib_a 100k

.nodeset v(xbias.vbn)=0.9 v(xbias.vbp)={vdd-1.1} v(en_on)={vdd} v(enb)=0
.control
set num_threads=1
save v(vdd) v(ib_b) v(out)
op
* live bias: the op-amp's ib diode conducts
let vsg_b = v(vdd) - v(ib_b)
if vsg_b < 0.5 | vsg_b > 1.6
  echo "error: the bias is not live (vsg_b $&vsg_b)"
  quit 1
end
destroy all
ac dec 400 2k 60k
let gain = db(v(out))
meas ac hiq_peak_db max gain
meas ac dc_db find gain at=2k
print hiq_peak_db dc_db
.endc
.end
