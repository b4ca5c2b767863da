* test case: hv devices under the kit's minimum L, and junction sizes given (three faults)
.subckt rules_short a b vbuf vss
XM1 a b vss vss sg13_hv_nmos w=2u l=0.40u ng=1
XM2 a b vbuf vbuf sg13_hv_pmos w=2u l=0.35u ng=1 as=1p
.ends rules_short
