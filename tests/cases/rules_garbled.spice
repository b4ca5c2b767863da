* test case: a .subckt with no .ends (can't be read)
.subckt rules_garbled a b
XM1 a b 0 0 sg13_hv_nmos w=2u l=0.45u
