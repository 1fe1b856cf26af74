Venquad supply rejection: vdd to vout - vref with vref and vin quiet against vss
.include cells/venquad.spice

* AC of 1 on vdd only. vref comes from a fixed source behind 100 ohm, as the datasheet
* asks of the ADC's reference, and vin sits at vref behind its 1 kohm. The trim and en
* pins follow vdd through 1 kohm, as pins strapped on the chip do, so they carry the
* ripple too.
Vdd vdd 0 dc {vdd} ac 1
Vss vss 0 0
Vref ref_source 0 {vdd/2}
Rref ref_source vref 100
Vin in_source 0 {vdd/2}
Rin in_source vin 1k

* The code comes from the trim search of this run's process and passives at 27 C
* and 3.3 V, which benches/trimmed.py runs before it sets code and runs this deck.
.include benches/pins.spice

Xdut vin vref vout trim3 trim2 trim1 trim0 en vdd vss venquad
Cload vout vss 5p

* Floating extracted nets made the operating point fall back to a transient
* one; 10 Tohm from every node lets it converge directly
.option rshunt=1e13
.nodeset v(xdut.xbias.vbn)=0.9 v(xdut.xbias.vbp)={vdd-1.1}
.nodeset v(xdut.en_on)={vdd} v(xdut.enb)=0

.control
set num_threads=1
save v(vdd) v(xdut.ib_a) v(xdut.ib_b)
op
* live bias: each op-amp's ib diode conducts
let vsg_a = v(vdd) - v(xdut.ib_a)
let vsg_b = v(vdd) - v(xdut.ib_b)
if vsg_a < 0.5 | vsg_a > 1.6 | vsg_b < 0.5 | vsg_b > 1.6
  echo "error: the bias is not live (vsg_a $&vsg_a, vsg_b $&vsg_b)"
  quit 1
end
destroy all

save vout vref
ac dec 50 10 2meg
let rejection = db(v(vout) - v(vref))
wrdata psrr_curve.txt rejection
* the band's last point and the high range's first are both 20 kHz
let psrr_band_db = -1000
let psrr_high_db = -1000
meas ac psrr_band_db max rejection from=10 to=20k
meas ac psrr_high_db max rejection from=20k to=2meg
if psrr_band_db < -900 | psrr_high_db < -900
  echo "error: the rejection was not measured (band $&psrr_band_db, high $&psrr_high_db)"
  quit 1
end
meas ac psrr_band_at max_at rejection from=10 to=20k
meas ac psrr_high_at max_at rejection from=20k to=2meg
print psrr_band_db psrr_band_at psrr_high_db psrr_high_at
.endc
.end
