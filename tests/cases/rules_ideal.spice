* test case: an ideal source and an ideal resistor inside a leaf cell (two faults)
.subckt rules_ideal a b vbuf vss
XM1 a b vss vss sg13_hv_nmos w=2u l=0.45u ng=1
V1 b vss 0.6
R1 a vbuf 10k
.ends rules_ideal
