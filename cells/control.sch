v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=trim3}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=trim2}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=trim1}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=trim0}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=en}
C {devices/opin.sym} -400 -150 0 0 {name=p6 lab=t3}
C {devices/opin.sym} -400 -120 0 0 {name=p7 lab=t2}
C {devices/opin.sym} -400 -90 0 0 {name=p8 lab=t1}
C {devices/opin.sym} -400 -60 0 0 {name=p9 lab=t0}
C {devices/opin.sym} -400 -30 0 0 {name=p10 lab=tb3}
C {devices/opin.sym} -400 0 0 0 {name=p11 lab=tb2}
C {devices/opin.sym} -400 30 0 0 {name=p12 lab=tb1}
C {devices/opin.sym} -400 60 0 0 {name=p13 lab=tb0}
C {devices/opin.sym} -400 90 0 0 {name=p14 lab=en_on}
C {devices/opin.sym} -400 120 0 0 {name=p15 lab=enb}
C {devices/iopin.sym} -400 150 0 0 {name=p16 lab=vdd_sw}
C {devices/iopin.sym} -400 180 0 0 {name=p17 lab=vdd}
C {devices/iopin.sym} -400 210 0 0 {name=p18 lab=vss}
T {input stage, gate load only on the pin} 0 -380 0 0 0.2 0.2 {}
T {both stages starved, because while vdd falls a high pin passes mid-rail and each pair in turn conducts from vdd_sw} 0 -410 0 0 0.2 0.2 {}
T {output stage, six tgates on t, about 3 pF} 300 -380 0 0 0.2 0.2 {}
T {trim pairs run from vdd_sw: their outputs drive the switch gates at x, so vdd ripple must not reach them} 0 -350 0 0 0.2 0.2 {}
T {bit 3} -200 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=M1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 -70 120 70 {lab=tb3}
N 120 0 160 0 {lab=tb3}
C {devices/lab_pin.sym} 160 0 2 0 {name=l1 lab=tb3}
N 80 -100 50 -100 {lab=trim3}
N 80 100 50 100 {lab=trim3}
N 50 -100 50 100 {lab=trim3}
N 50 0 20 0 {lab=trim3}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=trim3}
N 120 -130 120 -160 {lab=vdd_sw}
C {devices/lab_pin.sym} 120 -160 3 0 {name=l3 lab=vdd_sw}
N 120 -100 150 -100 {lab=vdd_sw}
C {devices/lab_pin.sym} 150 -100 2 0 {name=l4 lab=vdd_sw}
N 120 130 120 160 {lab=vss}
C {devices/lab_pin.sym} 120 160 1 0 {name=l5 lab=vss}
N 120 100 150 100 {lab=vss}
C {devices/lab_pin.sym} 150 100 2 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M3 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M4 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 -70 420 70 {lab=t3}
N 420 0 460 0 {lab=t3}
C {devices/lab_pin.sym} 460 0 2 0 {name=l7 lab=t3}
N 380 -100 350 -100 {lab=tb3}
N 380 100 350 100 {lab=tb3}
N 350 -100 350 100 {lab=tb3}
N 350 0 320 0 {lab=tb3}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=tb3}
N 420 -130 420 -160 {lab=vdd_sw}
C {devices/lab_pin.sym} 420 -160 3 0 {name=l9 lab=vdd_sw}
N 420 -100 450 -100 {lab=vdd_sw}
C {devices/lab_pin.sym} 450 -100 2 0 {name=l10 lab=vdd_sw}
N 420 130 420 160 {lab=vss}
C {devices/lab_pin.sym} 420 160 1 0 {name=l11 lab=vss}
N 420 100 450 100 {lab=vss}
C {devices/lab_pin.sym} 450 100 2 0 {name=l12 lab=vss}
T {bit 2} -200 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 350 0 0 {name=M5 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 550 0 0 {name=M6 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 380 120 520 {lab=tb2}
N 120 450 160 450 {lab=tb2}
C {devices/lab_pin.sym} 160 450 2 0 {name=l13 lab=tb2}
N 80 350 50 350 {lab=trim2}
N 80 550 50 550 {lab=trim2}
N 50 350 50 550 {lab=trim2}
N 50 450 20 450 {lab=trim2}
C {devices/lab_pin.sym} 20 450 0 0 {name=l14 lab=trim2}
N 120 320 120 290 {lab=vdd_sw}
C {devices/lab_pin.sym} 120 290 3 0 {name=l15 lab=vdd_sw}
N 120 350 150 350 {lab=vdd_sw}
C {devices/lab_pin.sym} 150 350 2 0 {name=l16 lab=vdd_sw}
N 120 580 120 610 {lab=vss}
C {devices/lab_pin.sym} 120 610 1 0 {name=l17 lab=vss}
N 120 550 150 550 {lab=vss}
C {devices/lab_pin.sym} 150 550 2 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 350 0 0 {name=M7 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 550 0 0 {name=M8 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 380 420 520 {lab=t2}
N 420 450 460 450 {lab=t2}
C {devices/lab_pin.sym} 460 450 2 0 {name=l19 lab=t2}
N 380 350 350 350 {lab=tb2}
N 380 550 350 550 {lab=tb2}
N 350 350 350 550 {lab=tb2}
N 350 450 320 450 {lab=tb2}
C {devices/lab_pin.sym} 320 450 0 0 {name=l20 lab=tb2}
N 420 320 420 290 {lab=vdd_sw}
C {devices/lab_pin.sym} 420 290 3 0 {name=l21 lab=vdd_sw}
N 420 350 450 350 {lab=vdd_sw}
C {devices/lab_pin.sym} 450 350 2 0 {name=l22 lab=vdd_sw}
N 420 580 420 610 {lab=vss}
C {devices/lab_pin.sym} 420 610 1 0 {name=l23 lab=vss}
N 420 550 450 550 {lab=vss}
C {devices/lab_pin.sym} 450 550 2 0 {name=l24 lab=vss}
T {bit 1} -200 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 800 0 0 {name=M9 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1000 0 0 {name=M10 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 830 120 970 {lab=tb1}
N 120 900 160 900 {lab=tb1}
C {devices/lab_pin.sym} 160 900 2 0 {name=l25 lab=tb1}
N 80 800 50 800 {lab=trim1}
N 80 1000 50 1000 {lab=trim1}
N 50 800 50 1000 {lab=trim1}
N 50 900 20 900 {lab=trim1}
C {devices/lab_pin.sym} 20 900 0 0 {name=l26 lab=trim1}
N 120 770 120 740 {lab=vdd_sw}
C {devices/lab_pin.sym} 120 740 3 0 {name=l27 lab=vdd_sw}
N 120 800 150 800 {lab=vdd_sw}
C {devices/lab_pin.sym} 150 800 2 0 {name=l28 lab=vdd_sw}
N 120 1030 120 1060 {lab=vss}
C {devices/lab_pin.sym} 120 1060 1 0 {name=l29 lab=vss}
N 120 1000 150 1000 {lab=vss}
C {devices/lab_pin.sym} 150 1000 2 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=M11 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=M12 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 830 420 970 {lab=t1}
N 420 900 460 900 {lab=t1}
C {devices/lab_pin.sym} 460 900 2 0 {name=l31 lab=t1}
N 380 800 350 800 {lab=tb1}
N 380 1000 350 1000 {lab=tb1}
N 350 800 350 1000 {lab=tb1}
N 350 900 320 900 {lab=tb1}
C {devices/lab_pin.sym} 320 900 0 0 {name=l32 lab=tb1}
N 420 770 420 740 {lab=vdd_sw}
C {devices/lab_pin.sym} 420 740 3 0 {name=l33 lab=vdd_sw}
N 420 800 450 800 {lab=vdd_sw}
C {devices/lab_pin.sym} 450 800 2 0 {name=l34 lab=vdd_sw}
N 420 1030 420 1060 {lab=vss}
C {devices/lab_pin.sym} 420 1060 1 0 {name=l35 lab=vss}
N 420 1000 450 1000 {lab=vss}
C {devices/lab_pin.sym} 450 1000 2 0 {name=l36 lab=vss}
T {bit 0} -200 1330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1250 0 0 {name=M13 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1450 0 0 {name=M14 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 1280 120 1420 {lab=tb0}
N 120 1350 160 1350 {lab=tb0}
C {devices/lab_pin.sym} 160 1350 2 0 {name=l37 lab=tb0}
N 80 1250 50 1250 {lab=trim0}
N 80 1450 50 1450 {lab=trim0}
N 50 1250 50 1450 {lab=trim0}
N 50 1350 20 1350 {lab=trim0}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l38 lab=trim0}
N 120 1220 120 1190 {lab=vdd_sw}
C {devices/lab_pin.sym} 120 1190 3 0 {name=l39 lab=vdd_sw}
N 120 1250 150 1250 {lab=vdd_sw}
C {devices/lab_pin.sym} 150 1250 2 0 {name=l40 lab=vdd_sw}
N 120 1480 120 1510 {lab=vss}
C {devices/lab_pin.sym} 120 1510 1 0 {name=l41 lab=vss}
N 120 1450 150 1450 {lab=vss}
C {devices/lab_pin.sym} 150 1450 2 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1250 0 0 {name=M15 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1450 0 0 {name=M16 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 1280 420 1420 {lab=t0}
N 420 1350 460 1350 {lab=t0}
C {devices/lab_pin.sym} 460 1350 2 0 {name=l43 lab=t0}
N 380 1250 350 1250 {lab=tb0}
N 380 1450 350 1450 {lab=tb0}
N 350 1250 350 1450 {lab=tb0}
N 350 1350 320 1350 {lab=tb0}
C {devices/lab_pin.sym} 320 1350 0 0 {name=l44 lab=tb0}
N 420 1220 420 1190 {lab=vdd_sw}
C {devices/lab_pin.sym} 420 1190 3 0 {name=l45 lab=vdd_sw}
N 420 1250 450 1250 {lab=vdd_sw}
C {devices/lab_pin.sym} 450 1250 2 0 {name=l46 lab=vdd_sw}
N 420 1480 420 1510 {lab=vss}
C {devices/lab_pin.sym} 420 1510 1 0 {name=l47 lab=vss}
N 420 1450 450 1450 {lab=vss}
C {devices/lab_pin.sym} 450 1450 2 0 {name=l48 lab=vss}
T {enable, enb for the op-amps and bias, en_on for the bias pull-ups} -200 1780 0 0 0.3 0.3 {}
T {on vdd, not vdd_sw, so the bias follows en at once, also through a brown-out} -200 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1700 0 0 {name=M17 l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1900 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 1730 120 1870 {lab=enb}
N 120 1800 160 1800 {lab=enb}
C {devices/lab_pin.sym} 160 1800 2 0 {name=l49 lab=enb}
N 80 1700 50 1700 {lab=en}
N 80 1900 50 1900 {lab=en}
N 50 1700 50 1900 {lab=en}
N 50 1800 20 1800 {lab=en}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l50 lab=en}
N 120 1670 120 1640 {lab=vdd}
C {devices/lab_pin.sym} 120 1640 3 0 {name=l51 lab=vdd}
N 120 1700 150 1700 {lab=vdd}
C {devices/lab_pin.sym} 150 1700 2 0 {name=l52 lab=vdd}
N 120 1930 120 1960 {lab=vss}
C {devices/lab_pin.sym} 120 1960 1 0 {name=l53 lab=vss}
N 120 1900 150 1900 {lab=vss}
C {devices/lab_pin.sym} 150 1900 2 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1700 0 0 {name=M19 l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1900 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 1730 420 1870 {lab=en_on}
N 420 1800 460 1800 {lab=en_on}
C {devices/lab_pin.sym} 460 1800 2 0 {name=l55 lab=en_on}
N 380 1700 350 1700 {lab=enb}
N 380 1900 350 1900 {lab=enb}
N 350 1700 350 1900 {lab=enb}
N 350 1800 320 1800 {lab=enb}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l56 lab=enb}
N 420 1670 420 1640 {lab=vdd}
C {devices/lab_pin.sym} 420 1640 3 0 {name=l57 lab=vdd}
N 420 1700 450 1700 {lab=vdd}
C {devices/lab_pin.sym} 450 1700 2 0 {name=l58 lab=vdd}
N 420 1930 420 1960 {lab=vss}
C {devices/lab_pin.sym} 420 1960 1 0 {name=l59 lab=vss}
N 420 1900 450 1900 {lab=vss}
C {devices/lab_pin.sym} 450 1900 2 0 {name=l60 lab=vss}
T {vdd_sw filter: 14 rhigh units of 0.5 x 170 um, 551 kohm each at typ, 7.7 Mohm} 800 -420 0 0 0.3 0.3 {}
T {corner at or under 1.6 kHz at bcs rhigh, 105 C, ss MOS; R C 185 us at typ, 259 us at slow} 800 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 -300 0 0 {name=R1 w=0.5e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 900 -330 900 -350 {lab=vdd}
C {devices/lab_pin.sym} 900 -350 3 0 {name=l61 lab=vdd}
N 900 -270 900 -230 {lab=r1}
N 900 -250 940 -250 {lab=r1}
C {devices/lab_pin.sym} 940 -250 2 0 {name=l62 lab=r1}
C {sg13g2_pr/rhigh.sym} 900 -200 0 0 {name=R2 w=0.5e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 900 -170 900 -130 {lab=r2}
N 900 -150 940 -150 {lab=r2}
C {devices/lab_pin.sym} 940 -150 2 0 {name=l63 lab=r2}
C {sg13g2_pr/rhigh.sym} 900 -100 0 0 {name=R3 w=0.5e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 900 -70 900 -30 {lab=r3}
N 900 -50 940 -50 {lab=r3}
C {devices/lab_pin.sym} 940 -50 2 0 {name=l64 lab=r3}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=R4 w=0.5e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 900 30 900 70 {lab=r4}
N 900 50 940 50 {lab=r4}
C {devices/lab_pin.sym} 940 50 2 0 {name=l65 lab=r4}
C {sg13g2_pr/rhigh.sym} 900 100 0 0 {name=R5 w=0.5e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 900 130 900 170 {lab=r5}
N 900 150 940 150 {lab=r5}
C {devices/lab_pin.sym} 940 150 2 0 {name=l66 lab=r5}
C {sg13g2_pr/rhigh.sym} 900 200 0 0 {name=R6 w=0.5e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 900 230 900 270 {lab=r6}
N 900 250 940 250 {lab=r6}
C {devices/lab_pin.sym} 940 250 2 0 {name=l67 lab=r6}
C {sg13g2_pr/rhigh.sym} 900 300 0 0 {name=R7 w=0.5e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 900 330 900 370 {lab=r7}
N 900 350 940 350 {lab=r7}
C {devices/lab_pin.sym} 940 350 2 0 {name=l68 lab=r7}
C {sg13g2_pr/rhigh.sym} 900 400 0 0 {name=R8 w=0.5e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 900 430 900 470 {lab=r8}
N 900 450 940 450 {lab=r8}
C {devices/lab_pin.sym} 940 450 2 0 {name=l69 lab=r8}
C {sg13g2_pr/rhigh.sym} 900 500 0 0 {name=R9 w=0.5e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 900 530 900 570 {lab=r9}
N 900 550 940 550 {lab=r9}
C {devices/lab_pin.sym} 940 550 2 0 {name=l70 lab=r9}
C {sg13g2_pr/rhigh.sym} 900 600 0 0 {name=R10 w=0.5e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 900 630 900 670 {lab=r10}
N 900 650 940 650 {lab=r10}
C {devices/lab_pin.sym} 940 650 2 0 {name=l71 lab=r10}
C {sg13g2_pr/rhigh.sym} 900 700 0 0 {name=R11 w=0.5e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 900 730 900 770 {lab=r11}
N 900 750 940 750 {lab=r11}
C {devices/lab_pin.sym} 940 750 2 0 {name=l72 lab=r11}
C {sg13g2_pr/rhigh.sym} 900 800 0 0 {name=R12 w=0.5e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 900 830 900 870 {lab=r12}
N 900 850 940 850 {lab=r12}
C {devices/lab_pin.sym} 940 850 2 0 {name=l73 lab=r12}
C {sg13g2_pr/rhigh.sym} 900 900 0 0 {name=R13 w=0.5e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 900 930 900 970 {lab=r13}
N 900 950 940 950 {lab=r13}
C {devices/lab_pin.sym} 940 950 2 0 {name=l74 lab=r13}
C {sg13g2_pr/rhigh.sym} 900 1000 0 0 {name=R14 w=0.5e-6 l=170e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 900 1030 900 1050 {lab=vdd_sw}
N 900 1050 940 1050 {lab=vdd_sw}
C {devices/lab_pin.sym} 940 1050 2 0 {name=l75 lab=vdd_sw}
T {MOS capacitor, 5400 um2 of gate, 24 pF at typ, gate on vdd_sw and inverted there} 800 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1300 0 0 {name=M21 l=10u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 880 1300 850 1300 {lab=vdd_sw}
C {devices/lab_pin.sym} 850 1300 0 0 {name=l76 lab=vdd_sw}
N 920 1270 920 1240 {lab=vss}
C {devices/lab_pin.sym} 920 1240 3 0 {name=l77 lab=vss}
N 920 1330 920 1360 {lab=vss}
C {devices/lab_pin.sym} 920 1360 1 0 {name=l78 lab=vss}
N 920 1300 950 1300 {lab=vss}
C {devices/lab_pin.sym} 950 1300 2 0 {name=l79 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1300 0 0 {name=M22 l=10u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1080 1300 1050 1300 {lab=vdd_sw}
C {devices/lab_pin.sym} 1050 1300 0 0 {name=l80 lab=vdd_sw}
N 1120 1270 1120 1240 {lab=vss}
C {devices/lab_pin.sym} 1120 1240 3 0 {name=l81 lab=vss}
N 1120 1330 1120 1360 {lab=vss}
C {devices/lab_pin.sym} 1120 1360 1 0 {name=l82 lab=vss}
N 1120 1300 1150 1300 {lab=vss}
C {devices/lab_pin.sym} 1150 1300 2 0 {name=l83 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1300 0 0 {name=M23 l=10u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1280 1300 1250 1300 {lab=vdd_sw}
C {devices/lab_pin.sym} 1250 1300 0 0 {name=l84 lab=vdd_sw}
N 1320 1270 1320 1240 {lab=vss}
C {devices/lab_pin.sym} 1320 1240 3 0 {name=l85 lab=vss}
N 1320 1330 1320 1360 {lab=vss}
C {devices/lab_pin.sym} 1320 1360 1 0 {name=l86 lab=vss}
N 1320 1300 1350 1300 {lab=vss}
C {devices/lab_pin.sym} 1350 1300 2 0 {name=l87 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1300 0 0 {name=M24 l=10u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1480 1300 1450 1300 {lab=vdd_sw}
C {devices/lab_pin.sym} 1450 1300 0 0 {name=l88 lab=vdd_sw}
N 1520 1270 1520 1240 {lab=vss}
C {devices/lab_pin.sym} 1520 1240 3 0 {name=l89 lab=vss}
N 1520 1330 1520 1360 {lab=vss}
C {devices/lab_pin.sym} 1520 1360 1 0 {name=l90 lab=vss}
N 1520 1300 1550 1300 {lab=vss}
C {devices/lab_pin.sym} 1550 1300 2 0 {name=l91 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1300 0 0 {name=M25 l=10u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1680 1300 1650 1300 {lab=vdd_sw}
C {devices/lab_pin.sym} 1650 1300 0 0 {name=l92 lab=vdd_sw}
N 1720 1270 1720 1240 {lab=vss}
C {devices/lab_pin.sym} 1720 1240 3 0 {name=l93 lab=vss}
N 1720 1330 1720 1360 {lab=vss}
C {devices/lab_pin.sym} 1720 1360 1 0 {name=l94 lab=vss}
N 1720 1300 1750 1300 {lab=vss}
C {devices/lab_pin.sym} 1750 1300 2 0 {name=l95 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1300 0 0 {name=M26 l=10u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1880 1300 1850 1300 {lab=vdd_sw}
C {devices/lab_pin.sym} 1850 1300 0 0 {name=l96 lab=vdd_sw}
N 1920 1270 1920 1240 {lab=vss}
C {devices/lab_pin.sym} 1920 1240 3 0 {name=l97 lab=vss}
N 1920 1330 1920 1360 {lab=vss}
C {devices/lab_pin.sym} 1920 1360 1 0 {name=l98 lab=vss}
N 1920 1300 1950 1300 {lab=vss}
C {devices/lab_pin.sym} 1950 1300 2 0 {name=l99 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1300 0 0 {name=M27 l=10u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2080 1300 2050 1300 {lab=vdd_sw}
C {devices/lab_pin.sym} 2050 1300 0 0 {name=l100 lab=vdd_sw}
N 2120 1270 2120 1240 {lab=vss}
C {devices/lab_pin.sym} 2120 1240 3 0 {name=l101 lab=vss}
N 2120 1330 2120 1360 {lab=vss}
C {devices/lab_pin.sym} 2120 1360 1 0 {name=l102 lab=vss}
N 2120 1300 2150 1300 {lab=vss}
C {devices/lab_pin.sym} 2150 1300 2 0 {name=l103 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1300 0 0 {name=M28 l=10u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2280 1300 2250 1300 {lab=vdd_sw}
C {devices/lab_pin.sym} 2250 1300 0 0 {name=l104 lab=vdd_sw}
N 2320 1270 2320 1240 {lab=vss}
C {devices/lab_pin.sym} 2320 1240 3 0 {name=l105 lab=vss}
N 2320 1330 2320 1360 {lab=vss}
C {devices/lab_pin.sym} 2320 1360 1 0 {name=l106 lab=vss}
N 2320 1300 2350 1300 {lab=vss}
C {devices/lab_pin.sym} 2350 1300 2 0 {name=l107 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1300 0 0 {name=M29 l=10u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2480 1300 2450 1300 {lab=vdd_sw}
C {devices/lab_pin.sym} 2450 1300 0 0 {name=l108 lab=vdd_sw}
N 2520 1270 2520 1240 {lab=vss}
C {devices/lab_pin.sym} 2520 1240 3 0 {name=l109 lab=vss}
N 2520 1330 2520 1360 {lab=vss}
C {devices/lab_pin.sym} 2520 1360 1 0 {name=l110 lab=vss}
N 2520 1300 2550 1300 {lab=vss}
C {devices/lab_pin.sym} 2550 1300 2 0 {name=l111 lab=vss}
T {generated by cells/generate/control_sch.py, do not edit} -400 -700 0 0 0.2 0.2 {}
