v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core mirror} 80 -380 0 0 0.2 0.2 {}
T {beta multiplier, M2 = 4 x M1} 230 -200 0 0 0.2 0.2 {}
T {rppd sets I = 1/(2 beta1 R^2)} 230 60 0 0 0.2 0.2 {}
T {start-up} 440 -380 0 0 0.2 0.2 {}
T {pull-up is about 0.3 uA, keep it long} 500 -262 0 0 0.2 0.2 {}
T {kick pulls vbp low while the core is off} 580 180 0 0 0.2 0.2 {}
T {output sinks, 5 uA each} 820 -320 0 0 0.2 0.2 {}
N -100 -400 20 -400 {lab=vdd}
N 20 -400 200 -400 {lab=vdd}
N 200 -400 480 -400 {lab=vdd}
N -100 160 20 160 {lab=vss}
N 20 160 200 160 {lab=vss}
N 200 160 480 160 {lab=vss}
N 480 160 640 160 {lab=vss}
N 640 160 840 160 {lab=vss}
N 840 160 1020 160 {lab=vss}
N 20 -400 20 -300 {lab=vdd}
N 200 -400 200 -300 {lab=vdd}
N 60 -300 110 -300 {lab=vbp}
N 110 -300 160 -300 {lab=vbp}
N 110 -300 110 -240 {lab=vbp}
N 110 -240 200 -240 {lab=vbp}
N 200 -270 200 -240 {lab=vbp}
N 200 -240 200 -130 {lab=vbp}
N 20 -270 20 -160 {lab=vbn}
N 20 -160 20 -130 {lab=vbn}
N 20 -160 110 -160 {lab=vbn}
N 110 -160 110 -100 {lab=vbn}
N 60 -100 110 -100 {lab=vbn}
N 110 -100 160 -100 {lab=vbn}
N 20 -100 20 160 {lab=vss}
N 200 -100 220 -100 {lab=vss}
N 200 -70 200 -30 {lab=nr}
N 200 30 200 160 {lab=vss}
N 480 -400 480 -300 {lab=vdd}
N 420 -300 440 -300 {lab=vss}
N 480 -270 480 -200 {lab=sx}
N 480 -200 480 -130 {lab=sx}
N 480 -200 580 -200 {lab=sx}
N 580 -200 580 -100 {lab=sx}
N 580 -100 600 -100 {lab=sx}
N 420 -100 440 -100 {lab=vbn}
N 480 -100 480 160 {lab=vss}
N 640 -160 640 -130 {lab=vbp}
N 640 -100 640 160 {lab=vss}
N 880 -100 930 -100 {lab=vbn}
N 930 -100 980 -100 {lab=vbn}
N 930 -160 930 -100 {lab=vbn}
N 840 -240 840 -130 {lab=ib_a}
N 840 -240 1140 -240 {lab=ib_a}
N 1020 -200 1020 -130 {lab=ib_b}
N 1020 -200 1140 -200 {lab=ib_b}
N 840 -100 840 160 {lab=vss}
N 1020 -100 1020 160 {lab=vss}
C {devices/iopin.sym} 1140 -240 0 0 {name=p1 lab=ib_a}
C {devices/iopin.sym} 1140 -200 0 0 {name=p2 lab=ib_b}
C {devices/iopin.sym} -100 -400 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -100 160 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -300 0 1 {name=M3 l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -300 0 0 {name=M4 l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -100 0 1 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -100 0 0 {name=M2 l=4u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=1e-6 l=112e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -100 0 1 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -300 0 0 {name=M7 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -100 0 0 {name=M8 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -100 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 160 -240 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 70 -160 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 200 -50 0 0 {name=l4 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 530 -200 0 0 {name=l6 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l7 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 640 -160 1 0 {name=l8 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 930 -160 1 0 {name=l9 sig_type=std_logic lab=vbn}
