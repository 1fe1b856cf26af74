v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -120 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -200 -90 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 -40 0 0 {name=p3 lab=t}
C {devices/ipin.sym} -200 -10 0 0 {name=p4 lab=tb}
C {devices/iopin.sym} -200 40 0 0 {name=p5 lab=vdd_sw}
C {devices/iopin.sym} -200 70 0 0 {name=p6 lab=vss}
T {worst case is ss, 3.0 V, 105 C, not the cold slow corner} 0 -200 0 0 0.2 0.2 {}
T {n side, low node voltages} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=2.62u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -30 20 -80 {lab=a}
N 20 30 20 80 {lab=b}
N 20 0 60 0 {lab=vss}
N -20 0 -60 0 {lab=tb}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 80 0 0 {name=l2 lab=b}
C {devices/lab_pin.sym} 60 0 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -60 0 0 0 {name=l4 lab=tb}
T {p side, high node voltages; n-well on vdd_sw, the filtered supply, so vdd ripple stays off x} 240 -160 0 0 0.2 0.2 {}
T {off leakage to vdd_sw is mostly p side GIDL, about 6 pA per um at ff, 105 C, node 0.7 V} 0 140 0 0 0.2 0.2 {}
T {a thirty-second of the first switch, because C1A is small and every fF of switch at x moves Q of A} 0 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=M2 l=0.40u w=7.88u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 -30 280 -80 {lab=a}
N 280 30 280 80 {lab=b}
N 280 0 320 0 {lab=vdd_sw}
N 240 0 200 0 {lab=t}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 280 80 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 320 0 2 0 {name=l7 lab=vdd_sw}
C {devices/lab_pin.sym} 200 0 0 0 {name=l8 lab=t}
