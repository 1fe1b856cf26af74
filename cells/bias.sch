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
T {kick pulls vbp low while the core is off} 580 180 0 0 0.2 0.2 {}
T {output sinks, 5 uA each} 820 -320 0 0 0.2 0.2 {}
T {core and sinks at 10 um: their output conductance carries vdd ripple onto ib} 820 -304 0 0 0.2 0.2 {}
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
C {devices/ipin.sym} -100 -500 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -100 -470 0 0 {name=p6 lab=enb}
C {devices/iopin.sym} -100 -400 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -100 160 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -300 0 1 {name=M3 l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -300 0 0 {name=M4 l=10u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -100 0 1 {name=M1 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -100 0 0 {name=M2 l=10u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=1e-6 l=112e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -100 0 1 {name=M5 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=M6 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -100 0 0 {name=M8 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -100 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 160 -240 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 70 -160 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 200 -50 0 0 {name=l4 sig_type=std_logic lab=nr}
C {devices/lab_wire.sym} 530 -200 0 0 {name=l6 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l7 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 640 -160 1 0 {name=l8 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 930 -160 1 0 {name=l9 sig_type=std_logic lab=vbn}
T {disable: core, kick and both ib lines off while en is low} 1300 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -440 0 0 {name=M10 l=0.40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1360 -470 1360 -500 {lab=vdd}
C {devices/lab_pin.sym} 1360 -500 3 0 {name=l11 sig_type=std_logic lab=vdd}
N 1360 -410 1360 -380 {lab=vbp}
C {devices/lab_pin.sym} 1360 -380 1 0 {name=l12 sig_type=std_logic lab=vbp}
N 1320 -440 1290 -440 {lab=en}
C {devices/lab_pin.sym} 1290 -440 0 0 {name=l13 sig_type=std_logic lab=en}
N 1360 -440 1390 -440 {lab=vdd}
C {devices/lab_pin.sym} 1390 -440 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -440 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1560 -470 1560 -500 {lab=vbn}
C {devices/lab_pin.sym} 1560 -500 3 0 {name=l15 sig_type=std_logic lab=vbn}
N 1560 -410 1560 -380 {lab=vss}
C {devices/lab_pin.sym} 1560 -380 1 0 {name=l16 sig_type=std_logic lab=vss}
N 1520 -440 1490 -440 {lab=enb}
C {devices/lab_pin.sym} 1490 -440 0 0 {name=l17 sig_type=std_logic lab=enb}
N 1560 -440 1590 -440 {lab=vss}
C {devices/lab_pin.sym} 1590 -440 2 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 -440 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1760 -470 1760 -500 {lab=sx}
C {devices/lab_pin.sym} 1760 -500 3 0 {name=l19 sig_type=std_logic lab=sx}
N 1760 -410 1760 -380 {lab=vss}
C {devices/lab_pin.sym} 1760 -380 1 0 {name=l20 sig_type=std_logic lab=vss}
N 1720 -440 1690 -440 {lab=enb}
C {devices/lab_pin.sym} 1690 -440 0 0 {name=l21 sig_type=std_logic lab=enb}
N 1760 -440 1790 -440 {lab=vss}
C {devices/lab_pin.sym} 1790 -440 2 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -200 0 0 {name=M13 l=0.40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1360 -230 1360 -260 {lab=vdd}
C {devices/lab_pin.sym} 1360 -260 3 0 {name=l23 sig_type=std_logic lab=vdd}
N 1360 -170 1360 -140 {lab=ib_a}
C {devices/lab_pin.sym} 1360 -140 1 0 {name=l24 sig_type=std_logic lab=ib_a}
N 1320 -200 1290 -200 {lab=en}
C {devices/lab_pin.sym} 1290 -200 0 0 {name=l25 sig_type=std_logic lab=en}
N 1360 -200 1390 -200 {lab=vdd}
C {devices/lab_pin.sym} 1390 -200 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -200 0 0 {name=M14 l=0.40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1560 -230 1560 -260 {lab=vdd}
C {devices/lab_pin.sym} 1560 -260 3 0 {name=l27 sig_type=std_logic lab=vdd}
N 1560 -170 1560 -140 {lab=ib_b}
C {devices/lab_pin.sym} 1560 -140 1 0 {name=l28 sig_type=std_logic lab=ib_b}
N 1520 -200 1490 -200 {lab=en}
C {devices/lab_pin.sym} 1490 -200 0 0 {name=l29 sig_type=std_logic lab=en}
N 1560 -200 1590 -200 {lab=vdd}
C {devices/lab_pin.sym} 1590 -200 2 0 {name=l30 sig_type=std_logic lab=vdd}
T {start-up pull-up, about 0.3 uA: ten 0.3/10 um in series, as one 100 um} 1940 -560 0 0 0.2 0.2 {}
T {device would be, because the model stops at L 10 um; off while disabled} 1940 -544 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -440 0 0 {name=MU1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2020 -470 2020 -500 {lab=vdd}
C {devices/lab_pin.sym} 2020 -500 3 0 {name=l31 sig_type=std_logic lab=vdd}
N 2020 -410 2020 -390 {lab=u1}
N 1980 -440 1950 -440 {lab=enb}
C {devices/lab_pin.sym} 1950 -440 0 0 {name=l32 sig_type=std_logic lab=enb}
N 2020 -440 2050 -440 {lab=vdd}
C {devices/lab_pin.sym} 2050 -440 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -360 0 0 {name=MU2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2020 -330 2020 -310 {lab=u2}
N 1980 -360 1950 -360 {lab=enb}
C {devices/lab_pin.sym} 1950 -360 0 0 {name=l34 sig_type=std_logic lab=enb}
N 2020 -360 2050 -360 {lab=vdd}
C {devices/lab_pin.sym} 2050 -360 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -280 0 0 {name=MU3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2020 -250 2020 -230 {lab=u3}
N 1980 -280 1950 -280 {lab=enb}
C {devices/lab_pin.sym} 1950 -280 0 0 {name=l36 sig_type=std_logic lab=enb}
N 2020 -280 2050 -280 {lab=vdd}
C {devices/lab_pin.sym} 2050 -280 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -200 0 0 {name=MU4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2020 -170 2020 -150 {lab=u4}
N 1980 -200 1950 -200 {lab=enb}
C {devices/lab_pin.sym} 1950 -200 0 0 {name=l38 sig_type=std_logic lab=enb}
N 2020 -200 2050 -200 {lab=vdd}
C {devices/lab_pin.sym} 2050 -200 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -120 0 0 {name=MU5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2020 -90 2020 -70 {lab=u5}
N 1980 -120 1950 -120 {lab=enb}
C {devices/lab_pin.sym} 1950 -120 0 0 {name=l40 sig_type=std_logic lab=enb}
N 2020 -120 2050 -120 {lab=vdd}
C {devices/lab_pin.sym} 2050 -120 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -40 0 0 {name=MU6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2020 -10 2020 10 {lab=u6}
N 1980 -40 1950 -40 {lab=enb}
C {devices/lab_pin.sym} 1950 -40 0 0 {name=l42 sig_type=std_logic lab=enb}
N 2020 -40 2050 -40 {lab=vdd}
C {devices/lab_pin.sym} 2050 -40 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 40 0 0 {name=MU7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2020 70 2020 90 {lab=u7}
N 1980 40 1950 40 {lab=enb}
C {devices/lab_pin.sym} 1950 40 0 0 {name=l44 sig_type=std_logic lab=enb}
N 2020 40 2050 40 {lab=vdd}
C {devices/lab_pin.sym} 2050 40 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 120 0 0 {name=MU8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2020 150 2020 170 {lab=u8}
N 1980 120 1950 120 {lab=enb}
C {devices/lab_pin.sym} 1950 120 0 0 {name=l46 sig_type=std_logic lab=enb}
N 2020 120 2050 120 {lab=vdd}
C {devices/lab_pin.sym} 2050 120 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MU9 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2020 230 2020 250 {lab=u9}
N 1980 200 1950 200 {lab=enb}
C {devices/lab_pin.sym} 1950 200 0 0 {name=l48 sig_type=std_logic lab=enb}
N 2020 200 2050 200 {lab=vdd}
C {devices/lab_pin.sym} 2050 200 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 280 0 0 {name=MU10 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2020 310 2020 340 {lab=sx}
C {devices/lab_pin.sym} 2020 340 1 0 {name=l50 sig_type=std_logic lab=sx}
N 1980 280 1950 280 {lab=enb}
C {devices/lab_pin.sym} 1950 280 0 0 {name=l51 sig_type=std_logic lab=enb}
N 2020 280 2050 280 {lab=vdd}
C {devices/lab_pin.sym} 2050 280 2 0 {name=l52 sig_type=std_logic lab=vdd}
