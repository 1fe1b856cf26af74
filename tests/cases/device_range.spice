* device-range cases: the first block lies inside the HV models' range, the second outside
.subckt inside a b vss vdd
XN1 a b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XN2 a b vss vss sg13_hv_nmos w=96u l=10u ng=8 m=1
XP1 a b vdd vdd sg13_hv_pmos w=0.3e-6 l=0.4e-6
XP2 a b vdd vdd sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u
+ w=10u l=0.85u pre_layout=0
.ends inside

.subckt outside a b vss vdd
XN3 a b vss vss sg13_hv_nmos w=80u l=12u ng=8 m=1
XN4 a b vss vss sg13_hv_nmos w=1u l=0.4u ng=1 m=1
XP3 a b vdd vdd sg13_hv_pmos w=0.3u l=100u ng=1 m=1
XP4 a b vdd vdd sg13_hv_pmos w=1u l=1u ng=4 m=1
XP5 a b vdd vdd sg13_hv_pmos w=2u l=0.35u
.ends outside
