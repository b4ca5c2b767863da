* out_core-like extraction: two fingers of one device in both orientations, a dummy, passives
.subckt pair a b g vss
X0 a g b vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.0p ps=5u w=10u l=0.45u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=2.0p pd=11u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X2 a a a a sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=10u l=0.45u pre_layout=0
X3 a g b vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=6u l=1u pre_layout=0
X4 a b vss rppd l=6u w=1u b=3 ps=0.18u
X5 a vss cap_cmim l=10u w=10u
C0 a vss 2.5f
.ends pair
