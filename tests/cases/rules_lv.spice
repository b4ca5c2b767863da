* test case: a thin-oxide device on vbuf, outside the level shifter (two faults: where and which rail)
.subckt rules_lv a b vbuf vss
XM1 a b vbuf vbuf sg13_lv_pmos w=1u l=0.13u
.ends rules_lv
