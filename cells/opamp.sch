v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller op-amp, PMOS input, sg13_hv} 40 -660 0 0 0.3 0.3 {}
T {ib diode, 5 uA unit} 60 -405 0 0 0.2 0.2 {}
T {tail, 7 units, 35 uA} 390 -435 0 0 0.2 0.2 {}
T {input pair, 408 um2 each, weak inversion} 560 -460 0 0 0.2 0.2 {}
T {gate area keeps Cin near 0.62 pF, a quarter of C2B} 560 -444 0 0 0.2 0.2 {}
T {0.85 um long, because the kit draws its 3 nm L mismatch per device} 560 -428 0 0 0.2 0.2 {}
T {bulk to tail in its own n-well} 560 -412 0 0 0.2 0.2 {}
T {mirror, 960 um2 each for flicker and offset, L at the model's 10 um limit} 200 100 0 0 0.2 0.2 {}
T {Its gate sits at the voltage that M6 needs, so the systematic} 200 116 0 0 0.2 0.2 {}
T {offset stays near zero. Above its pole (about 3.6 MHz) the} 200 132 0 0 0.2 0.2 {}
T {first stage keeps half its gm.} 200 148 0 0 0.2 0.2 {}
T {nulling resistor, about 3.7 k} 760 -240 0 0 0.2 0.2 {}
T {Rz is set for the phase margin in section B, with} 760 -224 0 0 0.2 0.2 {}
T {C2B, the ADC load and the pair input capacitance on out.} 760 -208 0 0 0.2 0.2 {}
T {Cc, 2 x 2.9 pF, 3872 um2 of MIM in all} 600 -92 0 0 0.2 0.2 {}
T {output load, 14 units, 70 uA} 1140 -435 0 0 0.2 0.2 {}
T {second stage, 70 uA, sized to match the mirror gate} 1140 40 0 0 0.2 0.2 {}
N 40 -560 180 -560 {lab=vdd}
N 180 -560 370 -560 {lab=vdd}
N 370 -560 1120 -560 {lab=vdd}
N 40 80 280 80 {lab=vss}
N 280 80 460 80 {lab=vss}
N 460 80 1120 80 {lab=vss}
N 180 -560 180 -480 {lab=vdd}
N 180 -450 180 -420 {lab=ib}
N 40 -420 180 -420 {lab=ib}
N 180 -420 260 -420 {lab=ib}
N 260 -480 260 -420 {lab=ib}
N 220 -480 260 -480 {lab=ib}
N 260 -480 330 -480 {lab=ib}
N 370 -560 370 -480 {lab=vdd}
N 370 -450 370 -370 {lab=tail}
N 280 -370 370 -370 {lab=tail}
N 370 -370 460 -370 {lab=tail}
N 280 -370 280 -310 {lab=tail}
N 460 -370 460 -310 {lab=tail}
N 40 -310 240 -310 {lab=inn}
N 500 -310 520 -310 {lab=inp}
N 280 -280 280 -80 {lab=d1}
N 280 -80 280 -30 {lab=d1}
N 280 -80 370 -80 {lab=d1}
N 370 -80 370 0 {lab=d1}
N 320 0 370 0 {lab=d1}
N 370 0 420 0 {lab=d1}
N 280 0 280 80 {lab=vss}
N 460 0 460 80 {lab=vss}
N 460 -280 460 -240 {lab=d2}
N 460 -240 460 -60 {lab=d2}
N 460 -60 460 -30 {lab=d2}
N 460 -240 620 -240 {lab=d2}
N 460 -60 1060 -60 {lab=d2}
N 1060 -60 1060 0 {lab=d2}
N 1060 0 1080 0 {lab=d2}
N 620 -180 620 -160 {lab=cz}
N 580 -160 620 -160 {lab=cz}
N 620 -160 720 -160 {lab=cz}
N 580 -100 1120 -100 {lab=out}
N 1120 -560 1120 -480 {lab=vdd}
N 1060 -480 1080 -480 {lab=ib}
N 1120 -450 1120 -240 {lab=out}
N 1120 -240 1120 -100 {lab=out}
N 1120 -100 1120 -30 {lab=out}
N 1120 -240 1220 -240 {lab=out}
N 1120 0 1120 80 {lab=vss}
C {devices/ipin.sym} 40 -250 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 40 -310 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 1220 -240 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 40 -420 0 1 {name=p4 lab=ib}
C {devices/ipin.sym} 40 260 0 0 {name=p7 lab=enb}
C {devices/iopin.sym} 40 -560 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 80 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -480 0 1 {name=MB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -480 0 0 {name=MT l=2u w=28u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -480 0 0 {name=M7 l=2u w=56u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -310 0 0 {name=M1 l=0.85u w=480u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -310 0 1 {name=M2 l=0.85u w=480u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 1 {name=M3 l=10u w=96u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 0 0 0 {name=M4 l=10u w=96u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=M6 l=1u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 620 -210 0 0 {name=RZ w=1e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 580 -130 0 0 {name=CC1 model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 -130 0 0 {name=CC2 model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {devices/lab_wire.sym} 330 -370 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 -310 0 1 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_wire.sym} 330 -80 0 0 {name=l3 sig_type=std_logic lab=d1}
C {devices/lab_wire.sym} 560 -60 0 0 {name=l4 sig_type=std_logic lab=d2}
C {devices/lab_wire.sym} 670 -160 0 0 {name=l5 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 1060 -480 0 0 {name=l6 sig_type=std_logic lab=ib}
T {disable: holds M6's gate at vss, because with the tail off d2 floats} 680 340 0 0 0.2 0.2 {}
T {and M6 could pull out low} 680 356 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 260 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 230 820 200 {lab=d2}
C {devices/lab_pin.sym} 820 200 3 0 {name=l7 sig_type=std_logic lab=d2}
N 780 260 750 260 {lab=enb}
C {devices/lab_pin.sym} 750 260 0 0 {name=l8 sig_type=std_logic lab=enb}
N 820 290 820 320 {lab=vss}
C {devices/lab_pin.sym} 820 320 1 0 {name=l9 sig_type=std_logic lab=vss}
N 820 260 850 260 {lab=vss}
C {devices/lab_pin.sym} 850 260 2 0 {name=l10 sig_type=std_logic lab=vss}
T {ib to vdd, about 2 pF: holds MT's and M7's gate-source voltage at megahertz} 40 -800 0 0 0.2 0.2 {}
T {ripple on vdd, where the ib line's own capacitance to vss would move it} 40 -784 0 0 0.2 0.2 {}
T {MOS capacitor, 480 um2 of gate, 2.0 pF at typ, inverted by the ib diode's 0.9 to 1.2 V} 40 -768 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -680 0 0 {name=M9 l=10u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 180 -680 150 -680 {lab=ib}
C {devices/lab_pin.sym} 150 -680 0 0 {name=l11 sig_type=std_logic lab=ib}
N 220 -710 220 -740 {lab=vdd}
C {devices/lab_pin.sym} 220 -740 3 0 {name=l12 sig_type=std_logic lab=vdd}
N 220 -650 220 -620 {lab=vdd}
C {devices/lab_pin.sym} 220 -620 1 0 {name=l13 sig_type=std_logic lab=vdd}
N 220 -680 250 -680 {lab=vdd}
C {devices/lab_pin.sym} 250 -680 2 0 {name=l14 sig_type=std_logic lab=vdd}
