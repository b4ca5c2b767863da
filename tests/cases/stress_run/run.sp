* run at tt, 1.8 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include cells.spice
.subckt top a b vdd vss
Xs1    a  n1 vdd vss stage
Xs2    n1 b  vdd vss stage
XRw    n1 vss cparasitic c=50f
.ends top
Xdut   in out vdd 0 top
Vdd    vdd 0 3.3
.control
tran 1n 1u
write stress.raw
.endc
.end
