* iq: quiescent current, loop closed. Follower at mid-rail; the coil's far end is servoed by the bench
* to V(out)'s DC (a 1 us low-pass of out), so the coil carries no DC current and the totem-pole
* current is I(pvdd) (design review R1). Prints iq_ma, isupply_ma (vdd and vbuf, pvdd included)
* and the coil's residual current icoil_ua.
.include ../spice/pommel.spice
.include supplies.inc
.include nodeset_open.inc
.param vout0={vdd/2}
Vin    sin   0 {vdd/2}
Rin    sin   inp 1k
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi oi oi xk xk 0 0 good pommel_open
* the register idles here, so its outputs hiz_l and test_l are tied low: its event-driven
* co-simulation doubles every operating point
Vitst  itest 0 0.9
Lcoil  out   coil 10u
Rcoil  coil  far 10
Esrv   far   0 outlp 0 1
Rlp    out   outlp 10k
Clp    outlp 0 100p
.option method=gear reltol=1e-4
.control
save i(lcoil) i(vapd) i(vsdd) i(vsbuf)
* step: the fallback's point is already quiescent; at tt 100 ns gives Iq of 20 ns to 1e-7
tran 100n 20u 0 100n
meas tran iq_a avg i(vapd) from=15u to=20u
meas tran idd_a avg i(vsdd) from=15u to=20u
meas tran ibuf_a avg i(vsbuf) from=15u to=20u
meas tran icoil_a avg i(lcoil) from=15u to=20u
let iq_ma = iq_a*1000
let isupply_ma = -(idd_a + ibuf_a)*1000
let icoil_ua = icoil_a*1e6
print iq_ma isupply_ma icoil_ua
.endc
