Venquad op-amp open loop with section B's loads, follower broken at DC by 1 GH and 1 F, fed by the bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref_source 0 {vdd/2}
Rref ref_source inp 1k

* enable through the trim driver, as in the filter
.param code=0
.include benches/pins.spice
Xtrim trim3 trim2 trim1 trim0 en t3 t2 t1 t0 tb3 tb2 tb1 tb0 en_on enb vdd_sw vdd vss control

Xbias ib ib_spare en_on enb vdd vss bias
.nodeset v(en_on)={vdd} v(enb)=0
Xamp inp inn out ib enb vdd vss opamp
Lbreak out inn 1G
Cbreak inn drive 1
Vac drive ref_source dc 0 ac 1

* R2B to X, and C2B, the ADC and the wire on out
Rload out ref_source 339k
Cload out ref_source 7.6p

* the spare bias output loaded as in the filter
Xspare spare_in spare_inn spare_out ib_spare enb vdd vss opamp
Rspare_in ref_source spare_in 1k
Rspare_fb spare_out spare_inn 1k

.control
set num_threads=1
save i(Vdd) v(out) v(inn) i(Vac)
op
if -i(Vdd) < 1e-6
  echo "error: the operating point has no bias current"
  quit 1
end
destroy all
ac dec 50 1 1g
let loop = -v(out)/v(inn)
let magnitude = db(loop)
meas ac a0_db find magnitude at=1
meas ac at100k find magnitude at=100e3
let gbw_mhz = 0.1*10^(at100k/20)

* input capacitance at inn from the current that the 1 F feeds it
let admittance = -i(Vac)/v(inn)
let capacitance_pf = 1e12*imag(admittance)/(2*pi*frequency)
meas ac cin_pf find capacitance_pf at=1e6
print a0_db gbw_mhz
.endc
.end
