* a cell with its lengths as a parameter
.subckt rules_pair a b vdd vss ll=2u
XM1   b  a  vss vss sg13_hv_nmos w=2u l={ll} ng=1
XM2   b  a  vdd vdd sg13_hv_pmos w=2u l={2*ll} ng=1
.ends rules_pair
