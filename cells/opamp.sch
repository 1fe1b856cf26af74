v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -500 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 -460 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -200 -420 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -200 -380 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} -200 -340 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -300 0 0 {name=p6 lab=vss}
T {Two-stage Miller op-amp, PMOS input, sg13_hv} -220 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -440 0 0 {name=MB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -440 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 120 -440 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -410 0 1 {name=l4 sig_type=std_logic lab=ib}
T {ib diode, 5 uA unit} 40 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -440 0 0 {name=MT l=2u w=28u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -470 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -440 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 340 -440 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -410 0 1 {name=l8 sig_type=std_logic lab=tail}
T {tail, 7 units, 35 uA} 260 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -440 0 0 {name=M7 l=2u w=56u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -440 0 0 {name=l10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 920 -440 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -410 0 1 {name=l12 sig_type=std_logic lab=out}
T {output load, 14 units, 70 uA} 840 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -260 0 0 {name=M1 l=0.85u w=480u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -290 0 1 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 240 -260 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 280 -260 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 -230 0 1 {name=l16 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -260 0 0 {name=M2 l=0.85u w=480u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -290 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 460 -260 0 0 {name=l18 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 500 -260 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l20 sig_type=std_logic lab=d2}
T {input pair, 408 um2 each, weak inversion} 240 -400 0 0 0.2 0.2 {}
T {gate area keeps Cin near 0.62 pF, a quarter of C2B} 240 -380 0 0 0.2 0.2 {}
T {L of 0.85 um: the kit draws its 3 nm L mismatch per device} 240 -360 0 0 0.2 0.2 {}
T {bulk to tail in its own n-well} 240 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -60 0 0 {name=M3 l=12u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -90 0 1 {name=l21 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 240 -60 0 0 {name=l22 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 280 -60 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -60 0 0 {name=M4 l=12u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -90 0 1 {name=l25 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 460 -60 0 0 {name=l26 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 500 -60 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l28 sig_type=std_logic lab=vss}
T {mirror, 960 um2 each for flicker and offset} 240 20 0 0 0.2 0.2 {}
T {Its gate sits at the voltage that M6 needs, so the} 240 40 0 0 0.2 0.2 {}
T {systematic offset stays near zero. Above its pole (about} 240 60 0 0 0.2 0.2 {}
T {3.6 MHz) the first stage keeps half its gm.} 240 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -60 0 0 {name=M6 l=1u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l30 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l32 sig_type=std_logic lab=vss}
T {second stage, 70 uA, sized to match the mirror gate} 880 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 -220 0 0 {name=RZ w=1e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 -250 0 1 {name=l33 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 640 -190 0 1 {name=l34 sig_type=std_logic lab=cz}
T {nulling resistor, about 3.7 k} 580 -310 0 0 0.2 0.2 {}
T {Rz is set for the phase margin in section B, with C2B,} 580 -290 0 0 0.2 0.2 {}
T {the ADC load and the pair input capacitance on out.} 580 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 -120 0 0 {name=CC1 model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -150 0 1 {name=l35 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 640 -90 0 1 {name=l36 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 740 -120 0 0 {name=CC2 model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 -150 0 1 {name=l37 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 740 -90 0 1 {name=l38 sig_type=std_logic lab=out}
T {Cc, 2 x 2.9 pF, 3872 um2 of MIM in all} 600 -170 0 0 0.2 0.2 {}
T {generated by cells/generate/opamp_sch.py, do not edit} -400 -700 0 0 0.2 0.2 {}
