* two blocks and a top line, as signoff writes cells.spice
.subckt amp in out vdd vss
XM1 out in vss vss sg13_hv_nmos w=10u l=1u ng=1
XR1 out vdd vss rhigh w=1u l=10u b=0 ; load
XC1 out vss cap_cmim w=10u l=10u
.ends amp
.subckt bias ib vdd vss
XM2 ib ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1
.ends bias
