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
C {devices/iopin.sym} -400 150 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} -400 180 0 0 {name=p17 lab=vss}
T {input stage, gate load only on the pin} 0 -380 0 0 0.2 0.2 {}
T {output stage, six tgates on t, about 3 pF} 300 -380 0 0 0.2 0.2 {}
T {bit 3} -200 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=M1 l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 -70 120 70 {lab=tb3}
N 120 0 160 0 {lab=tb3}
C {devices/lab_pin.sym} 160 0 2 0 {name=l1 lab=tb3}
N 80 -100 50 -100 {lab=trim3}
N 80 100 50 100 {lab=trim3}
N 50 -100 50 100 {lab=trim3}
N 50 0 20 0 {lab=trim3}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=trim3}
N 120 -130 120 -160 {lab=vdd}
C {devices/lab_pin.sym} 120 -160 3 0 {name=l3 lab=vdd}
N 120 -100 150 -100 {lab=vdd}
C {devices/lab_pin.sym} 150 -100 2 0 {name=l4 lab=vdd}
N 120 130 120 160 {lab=vss}
C {devices/lab_pin.sym} 120 160 1 0 {name=l5 lab=vss}
N 120 100 150 100 {lab=vss}
C {devices/lab_pin.sym} 150 100 2 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M3 l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 -70 420 70 {lab=t3}
N 420 0 460 0 {lab=t3}
C {devices/lab_pin.sym} 460 0 2 0 {name=l7 lab=t3}
N 380 -100 350 -100 {lab=tb3}
N 380 100 350 100 {lab=tb3}
N 350 -100 350 100 {lab=tb3}
N 350 0 320 0 {lab=tb3}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=tb3}
N 420 -130 420 -160 {lab=vdd}
C {devices/lab_pin.sym} 420 -160 3 0 {name=l9 lab=vdd}
N 420 -100 450 -100 {lab=vdd}
C {devices/lab_pin.sym} 450 -100 2 0 {name=l10 lab=vdd}
N 420 130 420 160 {lab=vss}
C {devices/lab_pin.sym} 420 160 1 0 {name=l11 lab=vss}
N 420 100 450 100 {lab=vss}
C {devices/lab_pin.sym} 450 100 2 0 {name=l12 lab=vss}
T {bit 2} -200 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 350 0 0 {name=M5 l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 550 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 380 120 520 {lab=tb2}
N 120 450 160 450 {lab=tb2}
C {devices/lab_pin.sym} 160 450 2 0 {name=l13 lab=tb2}
N 80 350 50 350 {lab=trim2}
N 80 550 50 550 {lab=trim2}
N 50 350 50 550 {lab=trim2}
N 50 450 20 450 {lab=trim2}
C {devices/lab_pin.sym} 20 450 0 0 {name=l14 lab=trim2}
N 120 320 120 290 {lab=vdd}
C {devices/lab_pin.sym} 120 290 3 0 {name=l15 lab=vdd}
N 120 350 150 350 {lab=vdd}
C {devices/lab_pin.sym} 150 350 2 0 {name=l16 lab=vdd}
N 120 580 120 610 {lab=vss}
C {devices/lab_pin.sym} 120 610 1 0 {name=l17 lab=vss}
N 120 550 150 550 {lab=vss}
C {devices/lab_pin.sym} 150 550 2 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 350 0 0 {name=M7 l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 550 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 380 420 520 {lab=t2}
N 420 450 460 450 {lab=t2}
C {devices/lab_pin.sym} 460 450 2 0 {name=l19 lab=t2}
N 380 350 350 350 {lab=tb2}
N 380 550 350 550 {lab=tb2}
N 350 350 350 550 {lab=tb2}
N 350 450 320 450 {lab=tb2}
C {devices/lab_pin.sym} 320 450 0 0 {name=l20 lab=tb2}
N 420 320 420 290 {lab=vdd}
C {devices/lab_pin.sym} 420 290 3 0 {name=l21 lab=vdd}
N 420 350 450 350 {lab=vdd}
C {devices/lab_pin.sym} 450 350 2 0 {name=l22 lab=vdd}
N 420 580 420 610 {lab=vss}
C {devices/lab_pin.sym} 420 610 1 0 {name=l23 lab=vss}
N 420 550 450 550 {lab=vss}
C {devices/lab_pin.sym} 450 550 2 0 {name=l24 lab=vss}
T {bit 1} -200 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 800 0 0 {name=M9 l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1000 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 830 120 970 {lab=tb1}
N 120 900 160 900 {lab=tb1}
C {devices/lab_pin.sym} 160 900 2 0 {name=l25 lab=tb1}
N 80 800 50 800 {lab=trim1}
N 80 1000 50 1000 {lab=trim1}
N 50 800 50 1000 {lab=trim1}
N 50 900 20 900 {lab=trim1}
C {devices/lab_pin.sym} 20 900 0 0 {name=l26 lab=trim1}
N 120 770 120 740 {lab=vdd}
C {devices/lab_pin.sym} 120 740 3 0 {name=l27 lab=vdd}
N 120 800 150 800 {lab=vdd}
C {devices/lab_pin.sym} 150 800 2 0 {name=l28 lab=vdd}
N 120 1030 120 1060 {lab=vss}
C {devices/lab_pin.sym} 120 1060 1 0 {name=l29 lab=vss}
N 120 1000 150 1000 {lab=vss}
C {devices/lab_pin.sym} 150 1000 2 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=M11 l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 830 420 970 {lab=t1}
N 420 900 460 900 {lab=t1}
C {devices/lab_pin.sym} 460 900 2 0 {name=l31 lab=t1}
N 380 800 350 800 {lab=tb1}
N 380 1000 350 1000 {lab=tb1}
N 350 800 350 1000 {lab=tb1}
N 350 900 320 900 {lab=tb1}
C {devices/lab_pin.sym} 320 900 0 0 {name=l32 lab=tb1}
N 420 770 420 740 {lab=vdd}
C {devices/lab_pin.sym} 420 740 3 0 {name=l33 lab=vdd}
N 420 800 450 800 {lab=vdd}
C {devices/lab_pin.sym} 450 800 2 0 {name=l34 lab=vdd}
N 420 1030 420 1060 {lab=vss}
C {devices/lab_pin.sym} 420 1060 1 0 {name=l35 lab=vss}
N 420 1000 450 1000 {lab=vss}
C {devices/lab_pin.sym} 450 1000 2 0 {name=l36 lab=vss}
T {bit 0} -200 1330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1250 0 0 {name=M13 l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1450 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 1280 120 1420 {lab=tb0}
N 120 1350 160 1350 {lab=tb0}
C {devices/lab_pin.sym} 160 1350 2 0 {name=l37 lab=tb0}
N 80 1250 50 1250 {lab=trim0}
N 80 1450 50 1450 {lab=trim0}
N 50 1250 50 1450 {lab=trim0}
N 50 1350 20 1350 {lab=trim0}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l38 lab=trim0}
N 120 1220 120 1190 {lab=vdd}
C {devices/lab_pin.sym} 120 1190 3 0 {name=l39 lab=vdd}
N 120 1250 150 1250 {lab=vdd}
C {devices/lab_pin.sym} 150 1250 2 0 {name=l40 lab=vdd}
N 120 1480 120 1510 {lab=vss}
C {devices/lab_pin.sym} 120 1510 1 0 {name=l41 lab=vss}
N 120 1450 150 1450 {lab=vss}
C {devices/lab_pin.sym} 150 1450 2 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1250 0 0 {name=M15 l=0.40u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1450 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 1280 420 1420 {lab=t0}
N 420 1350 460 1350 {lab=t0}
C {devices/lab_pin.sym} 460 1350 2 0 {name=l43 lab=t0}
N 380 1250 350 1250 {lab=tb0}
N 380 1450 350 1450 {lab=tb0}
N 350 1250 350 1450 {lab=tb0}
N 350 1350 320 1350 {lab=tb0}
C {devices/lab_pin.sym} 320 1350 0 0 {name=l44 lab=tb0}
N 420 1220 420 1190 {lab=vdd}
C {devices/lab_pin.sym} 420 1190 3 0 {name=l45 lab=vdd}
N 420 1250 450 1250 {lab=vdd}
C {devices/lab_pin.sym} 450 1250 2 0 {name=l46 lab=vdd}
N 420 1480 420 1510 {lab=vss}
C {devices/lab_pin.sym} 420 1510 1 0 {name=l47 lab=vss}
N 420 1450 450 1450 {lab=vss}
C {devices/lab_pin.sym} 450 1450 2 0 {name=l48 lab=vss}
T {enable, enb for the op-amps and bias, en_on for the bias pull-ups} -200 1780 0 0 0.3 0.3 {}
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
T {generated by cells/generate/trimdrv_sch.py, do not edit} -400 -700 0 0 0.2 0.2 {}
