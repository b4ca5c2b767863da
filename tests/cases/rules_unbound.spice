* a length that names no parameter of its cell
.subckt rules_unbound a b vss
XM1   b  a  vss vss sg13_hv_nmos w=2u l={lx} ng=1
.ends rules_unbound
