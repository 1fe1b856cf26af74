Venquad output noise, 10 Hz to 20 kHz, from .noise
.include cells/venquad.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref_source 0 {vdd/2}
Rref ref_source vref 100
Vin in_source 0 dc {vdd/2} ac 1
Rin in_source vin 1k

.param code=6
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
* a spectrum and a total must be saved too, or ngspice skips the noise analysis
save v(vdd) v(xdut.ib_a) v(xdut.ib_b) onoise_spectrum onoise_total
op
* live bias: each op-amp's ib diode conducts
let vsg_a = v(vdd) - v(xdut.ib_a)
let vsg_b = v(vdd) - v(xdut.ib_b)
if vsg_a < 0.5 | vsg_a > 1.6 | vsg_b < 0.5 | vsg_b > 1.6
  echo "error: the bias is not live (vsg_a $&vsg_a, vsg_b $&vsg_b)"
  quit 1
end
destroy all
noise v(vout) Vin dec 50 10 20k
setplot noise2
let vn_uvrms = 1e6*onoise_total

* vref source alone: the same run with Rref made noiseless
setplot const
alter Rref noisy=0
noise v(vout) Vin dec 50 10 20k
setplot noise4
let quiet = onoise_total
let vref_uvrms = 1e6*sqrt(noise2.onoise_total^2 - quiet^2)
let vn_uvrms = noise2.vn_uvrms
print vn_uvrms vref_uvrms
.endc
.end
