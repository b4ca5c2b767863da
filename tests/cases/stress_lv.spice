* a run with no hv device
.subckt inv in out vdd vss
XM1 out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends inv
Xdut in out vdd 0 inv
.end
