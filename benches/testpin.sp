* testpin: the test pin against the totem-pole current. The register is written test = 1 (frame at
* 2.5 us, through d_cosim into the level shifter); itest is held at 0.9 V; the coil's far end is
* servoed to V(out)'s DC as in iq (design review R1), and I(pvdd) is read in the same run.
* Prints err_pct = (100*I(itest)/I(pvdd) - 1)*100, and icoil_ua, the coil's residual current.
.include ../spice/pommel.spice
.include supplies.inc
.include frames_test.inc
.include nodeset_open.inc
.param vout0={vdd/2}
Vin    sin   0 {vdd/2}
Rin    sin   inp 1k
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi oi oi xk xk hiz_l test_l good pommel_open
.include ../spice/reg_cosim.spice
Vitst  itest 0 0.9
Lcoil  out   coil 10u
Rcoil  coil  far 10
Esrv   far   0 outlp 0 1
Rlp    out   outlp 10k
Clp    outlp 0 100p
.control
save i(lcoil) i(vapd) i(vitst) v(xdut.test_h)
tran 10n 20u 0 20n
meas tran iq_a avg i(vapd) from=15u to=20u
meas tran it_a avg i(vitst) from=15u to=20u
meas tran icoil_a avg i(lcoil) from=15u to=20u
meas tran test_v find v(xdut.test_h) at=20u
let err_pct = (100*it_a/iq_a - 1)*100
let icoil_ua = icoil_a*1e6
print err_pct icoil_ua
.endc
