* drive: the main function, 100 kHz sine into the coil
*-------------------------------------------------------------------------------
* drive.sp  follower driving the coil with +-42.4 mA at 100 kHz
*-------------------------------------------------------------------------------
* 0.5 V into the coil's 11.8 Ohm at 100 kHz; three cycles settle, two are
* measured.
.include ../spice/pommel.spice
.include supplies.inc
* starting guesses: the driver's nodes at tt (generated, `make nodeset`)
.include nodeset_open.inc
.param vout0={vdd/2}
Vin    sin   0 dc {vdd/2} sin({vdd/2} 0.5 100k)
Rin    sin   inp 1k
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi oi oi xks xkb 0 0 good pommel_open
* the register idles here, so its outputs hiz_l and test_l are tied low: its event-driven
* co-simulation doubles every operating point
* node K's injection, xsense's output into buf_hi's node K
Vk     xks   xkb 0
Vitst  itest 0 0.9
Lcoil  out   coil 10u
Rcoil  coil  vmid 10
.option method=gear reltol=1e-4
.control
save i(lcoil) i(vapd) i(vaps) v(out) v(xdut.gh) v(xdut.xoc.gl) v(xdut.r) i(vk)
tran 10n 50u 0 20n

*---- coil and device currents -------------------------------------------------
let ihi = i(vapd)*1000
let ilo = i(vaps)*1000
let icoil = i(lcoil)*1000
let ibig = (ihi + ilo + abs(ihi - ilo))/2
let ismall = (ihi + ilo - abs(ihi - ilo))/2
meas tran ipos max icoil from=30u to=50u
meas tran ineg min icoil from=30u to=50u
let ipk_min_ma = (ipos - ineg - abs(ipos + ineg))/2
meas tran ion_min_ma min ibig from=30u to=50u

*---- crossings ----------------------------------------------------------------
* The smaller device's peak within 1 us of each zero crossing of the coil
* current, and node K's injection there (into buf_hi's node K through Vk).
let ik = i(vk)*1e6
meas tran tz_up when icoil=0 rise=1 from=30u
meas tran tz_dn when icoil=0 fall=1 from=30u
let near_up = ismall*(abs(time - tz_up) lt 1u)
let near_dn = ismall*(abs(time - tz_dn) lt 1u)
meas tran ix_up_ma max near_up from=30u to=50u
meas tran ix_dn_ma max near_dn from=30u to=50u
meas tran ix_max_ma max ismall from=30u to=50u
meas tran ik_up_ua find ik at=tz_up
meas tran ik_dn_ua find ik at=tz_dn
* just short of each peak: a when at the peak itself finds no crossing
let ipos_near = 0.999*ipos
let ineg_near = 0.999*ineg
meas tran tp_pos when icoil=ipos_near rise=1 from=30u
meas tran tp_neg when icoil=ineg_near fall=1 from=30u
meas tran ik_src_ua find ik at=tp_pos
meas tran ik_snk_ua find ik at=tp_neg
print ipk_min_ma ix_max_ma
wrdata drive.txt icoil ihi ilo v(out) v(xdut.gh) v(xdut.xoc.gl) v(xdut.r)
.endc
