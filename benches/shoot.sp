* shoot: shoot-through under a +-40 mA square wave
*-------------------------------------------------------------------------------
* shoot.sp  shoot-through, 20 kHz square into the coil
*-------------------------------------------------------------------------------
* The square starts from the quiescent point with a 12.5 us source half, so the
* cross-current loop's average sits at the centre of its ripple as in continuous
* excitation. pre = 1 or -1 starts instead from a 40 mA DC load (source or sink),
* which leaves the loop's state at its authority limit for the first crossings.
.param pre=0
.param load={pre}
.include ../spice/pommel.spice
.include supplies.inc
* starting guesses: the driver's nodes at tt (generated, `make nodeset`)
.include nodeset_open.inc
.param vout0={vdd/2 + 0.4*load}
.param hi={vdd/2+0.4} lo={vdd/2-0.4} v0={vdd/2 + 0.4*load}
Vin    sin   0 pwl(0 {v0} 0.5u {v0} 0.55u {hi} 13u {hi} 13.05u {lo} 38u {lo} 38.05u {hi}
+                  63u {hi} 63.05u {lo} 88u {lo} 88.05u {hi} 113u {hi})
Rin    sin   inp 1k
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi oi oi xks xkb 0 0 good pommel_open
* the register idles here, so its outputs hiz_l and test_l are tied low: its event-driven
* co-simulation doubles every operating point
* node K's injection, xsense's output into buf_hi's node K
Vk     xks   xkb 0
Vitst  itest 0 0.9
Lcoil  out   coil 10u
Rcoil  coil  vmid 10
.control
save i(lcoil) i(vapd) i(vaps) v(xdut.r) v(xdut.gh) i(vk)
* step: at most 25 ns; the edges set their own, and at tt 10, 25 and 50 ns agree to 1 %
tran 5n 113u 0 25n

*---- device currents ----------------------------------------------------------
let ihi = i(vapd)*1000
let ilo = i(vaps)*1000
let ismall = (ihi + ilo - abs(ihi - ilo))/2
let icoil = i(lcoil)*1000
meas tran ipk_small_ma max ismall from=60u to=113u
meas tran ipk_all_ma max ismall from=0 to=113u
meas tran ipk_dn_ma max ismall from=63u to=70u
meas tran ipk_up_ma max ismall from=88u to=95u
meas tran icoil_max_a max i(lcoil) from=60u to=113u
let icoil_pk_ma = icoil_max_a*1000

*---- node K injection ---------------------------------------------------------
* xsense's current into buf_hi's node K, through the deck's ammeter Vk.
let ik = i(vk)*1e6
meas tran ik_q_ua find ik at=0.4u
meas tran ik_src_ua find ik at=62.9u
meas tran ik_snk_ua find ik at=87.9u
meas tran tz_dn when icoil=0 fall=1 from=63u
meas tran tz_up when icoil=0 rise=1 from=88u
meas tran ik_dn_ua find ik at=tz_dn
meas tran ik_up_ua find ik at=tz_up
let dk_dn_ua = ik_dn_ua - ik_q_ua
let dk_up_ua = ik_up_ua - ik_q_ua

*---- fastest movement of r and of the upper gate ------------------------------
* Both peak at an edge's start, where r takes the input's step through the
* Miller capacitor and gh follows it, so they are not the core's slew nor the
* gate's limit; the slew bench measures those (design review R14).
let sr = abs(deriv(v(xdut.r)))/1e6
let sg = abs(deriv(v(xdut.gh)))/1e6
meas tran core_slew_vus max sr from=60u to=113u
meas tran gate_slew_vus max sg from=60u to=113u
print icoil_pk_ma dk_dn_ua dk_up_ua
.endc
