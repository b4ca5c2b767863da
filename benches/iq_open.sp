* iq_open: quiescent current with the cross-current loop held
*-------------------------------------------------------------------------------
* iq_open.sp  open-loop quiescent current, injection at K held at zero
*-------------------------------------------------------------------------------
* Node K gets no injection, the design's nominal state, so Iq is what the
* replicas alone set; xsense's output goes to a fixed level and its current is
* the correction the closed loop would apply (limited to the loop's authority).
* The coil's far end is servoed to out's DC as in iq.
* The operating point starts from the generated guesses (a set for each supply
* pair), and Iq is read over 5-10 us of a transient from it. A power-up from 0 V,
* used while the guesses came from tt alone, stopped at random at the
* supply-good release on a few mismatch samples (doc/failures.md).
.param vout0={vdd/2}
.include ../spice/pommel.spice
.include supplies.inc
* starting guesses: the driver's nodes (generated, `make nodeset`)
.include nodeset_open.inc
Ein    sin   0 sdd 0 0.5
Rin    sin   inp 1k
Vitst  itest 0 0.9
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi oi oi xks xkb 0 0 good pommel_open
* K's level follows vbuf up to 1.5 V
Exks   exks  0 sbuf 0 {1.5/vbuf}
Vxks   exks  xks 0
Lcoil  out   coil 10u
Rcoil  coil  far 10
Esrv   far   0 outlp 0 1
Rlp    out   outlp 10k
Clp    outlp 0 100p
.option method=gear reltol=1e-4
.control
save i(vapd) i(vxks) i(lcoil)
tran 20n 10u 0 50n
meas tran iq_a avg i(vapd) from=5u to=10u
meas tran ik_a avg i(vxks) from=5u to=10u
meas tran icoil_a avg i(lcoil) from=5u to=10u
let iq_ma = iq_a*1000
let demand_ua = -ik_a*1e6
let icoil_ua = icoil_a*1e6
print iq_ma demand_ua icoil_ua
.endc
