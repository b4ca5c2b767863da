* test case: a clean leaf cell (hv devices, kit passives)
.subckt rules_good a b vbuf vss
XM1 a b vss vss sg13_hv_nmos w=2u l=0.45u ng=1   ; hv NMOS at the minimum L
XM2 a b vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1  ; hv PMOS at the minimum L
XR1 a b vss rppd w=1u l=10u b=0
XC1 a vss cap_cmim w=5u l=5u
.ends rules_good
