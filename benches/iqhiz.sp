* iqhiz: quiescent current after leaving hiz
*-------------------------------------------------------------------------------
* iqhiz.sp  quiescent current before hiz and after its exit
*-------------------------------------------------------------------------------
* The register writes hiz at 10 us and clears it at 40 us. The coil's far end is
* servoed to out's DC as in iq, so the totem-pole current is I(pvdd). The
* cross-current loop must come back with the correction it had learned (design
* review D2).
.include ../spice/pommel.spice
.include supplies.inc
.include frames_iqhiz.inc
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
.option method=gear reltol=1e-4
.control
save i(vapd) i(vaps) v(out)
tran 10n 100u 0 20n
meas tran iq0_a avg i(vapd) from=5u to=9u
meas tran iq_a avg i(vapd) from=80u to=100u
let ihi = i(vapd)*1000
let ilo = i(vaps)*1000
let ismall = (ihi + ilo - abs(ihi - ilo))/2
meas tran exit_ipk_small_ma max ismall from=40u to=100u
let iq0_ma = iq0_a*1000
let iq_ma = iq_a*1000
print iq0_ma iq_ma
.endc
