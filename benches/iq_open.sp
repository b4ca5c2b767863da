* iq_open: quiescent current with the cross-current loop held
*-------------------------------------------------------------------------------
* iq_open.sp  open-loop quiescent current, injection at K held at zero
*-------------------------------------------------------------------------------
* Node K gets no injection, the design's nominal state, so Iq is what the
* replicas alone set; xsense's output goes to a fixed level and its current is
* the correction the closed loop would apply (limited to the loop's authority).
* The coil's far end is servoed to out's DC as in iq.
.include ../spice/pommel.spice
.include supplies.inc
Vin    sin   0 {vdd/2}
Rin    sin   inp 1k
Vitst  itest 0 0.9
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi oi oi xks xkb 0 0 pommel_open
Vxks   xks   0 1.5
Lcoil  out   coil 10u
Rcoil  coil  far 10
Esrv   far   0 outlp 0 1
Rlp    out   outlp 10k
Clp    outlp 0 100p
.nodeset v(oi)={vdd/2} v(xdut.r)={vdd/2} v(xdut.rep)={vdd/2 + 0.6} v(xdut.gh)={vdd/2 + 0.6}
.option method=gear reltol=1e-4
.control
save i(vapd) i(vxks) i(lcoil)
tran 10n 20u 0 20n
meas tran iq_a avg i(vapd) from=15u to=20u
meas tran ik_a avg i(vxks) from=15u to=20u
meas tran icoil_a avg i(lcoil) from=15u to=20u
let iq_ma = iq_a*1000
let demand_ua = ik_a*1e6
let icoil_ua = icoil_a*1e6
print iq_ma demand_ua icoil_ua
.endc
