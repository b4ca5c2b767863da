* dcload: crossings and node K under a DC part in the excitation
*-------------------------------------------------------------------------------
* dcload.sp  100 kHz drive with a DC load current beside it
*-------------------------------------------------------------------------------
* The coil's far end sits 10 Ohm * idc_ma below the input's common mode, so a
* DC current idc_ma flows out of the driver under a 35 mA, 100 kHz sine. The
* cycle average in xsense settles over about 4 of its 140 us time constants;
* the crossings and K's injection are read over the last two cycles.
* Prints ix_max_ma (the smaller device's peak within 1 us of each zero crossing
* of the coil current), ik_max_ua and ik_min_ua (K's injection over those two
* cycles) and idc_ma_meas (the coil's mean current).
.param idc_ma=2
.include ../spice/pommel.spice
.include supplies.inc
.include regidle.inc
* starting guesses: the driver's nodes at tt (generated, `make nodeset`)
.param vout0={vdd/2}
.include nodeset_open.inc
Vin    sin   0 dc {vdd/2} sin({vdd/2} 0.413 100k)
Rin    sin   inp 1k
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi oi oi xks xkb hiz_l test_l good pommel_open
.include ../spice/reg_cosim.spice
* node K's injection, xsense's output into buf_hi's node K
Vk     xks   xkb 0
Vitst  itest 0 0.9
Lcoil  out   coil 10u
Rcoil  coil  far 10
Vfar   far   0 {vdd/2 - 10*idc_ma*1m}
.option method=gear reltol=1e-4
.control
save i(lcoil) i(vapd) i(vaps) i(vk)
tran 20n 600u 0 50n
let ihi = i(vapd)*1000
let ilo = i(vaps)*1000
let icoil = i(lcoil)*1000
let ismall = (ihi + ilo - abs(ihi - ilo))/2
let ik = i(vk)*1e6

*---- last two cycles ------------------------------------------------------------
meas tran tz_up1 when icoil=0 rise=1 from=580u
meas tran tz_dn1 when icoil=0 fall=1 from=580u
let near = ismall*((abs(time - tz_up1) lt 1u) + (abs(time - tz_dn1) lt 1u))
meas tran ix_max_ma max near from=578u to=600u
meas tran ik_max_ua max ik from=580u to=600u
meas tran ik_min_ua min ik from=580u to=600u
meas tran idc_ma_meas avg icoil from=580u to=600u
print ix_max_ma ik_max_ua ik_min_ua idc_ma_meas
.endc
