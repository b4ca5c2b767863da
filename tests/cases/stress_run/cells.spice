* The cells of bench stress, as signoff writes cells.spice
.subckt stage in out vdd vss
XMp   out in  vdd  vdd sg13_hv_pmos w=2u l=0.4u
+ ng=1                                          ; pull-up
XMn   out in  vss  vss sg13_hv_nmos w=1u l=0.45u ng=1
XR1   out mid vss rhigh w=1u l=10u b=0
.ends stage
