* Venquad top level
.subckt venquad vin vref vout trim3 trim2 trim1 trim0 en vdd vss

Xbias ib_a ib_b en_on enb vdd vss bias
Xctl trim3 trim2 trim1 trim0 en t3 t2 t1 t0 tb3 tb2 tb1 tb0 en_on enb vdd_sw vdd vss control

* lowest pole-Q first, both inverting
Xlowq vin mid vref ib_a enb t3 t2 t1 t0 tb3 tb2 tb1 tb0 vdd_sw vdd vss section_lowq
Xhiq mid vout vref ib_b enb t3 t2 t1 t0 tb3 tb2 tb1 tb0 vdd_sw vdd vss section_hiq

* estimated wire loads between blocks
Cwire_mid mid vss 150f
* the ib lines run beside vdd, not vss, so vdd ripple does not move their gate-source voltage
Cwire_ib_a ib_a vdd 100f
Cwire_ib_b ib_b vdd 100f
Cwire_vdd_sw vdd_sw vss 300f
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
.ends venquad
