* hiz: the high-impedance mode (design review R3, R5). Follower driving the 100 kHz sine of drive;
* the register writes hiz = 1 at a +40 mA peak (23.4 us), hiz = 0 at 48 us, and hiz = 1 again at a
* -40 mA peak (68.4 us): the first cut drives out down, the second up. While in hiz, the coil's far
* end holds out at 0 V (33-37 us) and then at vdd (38-42 us): the coil current, once settled, is out's
* leakage (the larger of the two). Prints out_max_v and out_min_v after each
* cut, over_v = out_max_v - vdd and under_v = -out_min_v, leak_ua, exit_ipk_small_ma (the smaller
* device current after leaving hiz), the largest gate-source voltages of the power devices and
* holdg_delay_us (holdg's fall after hold's at the exit).
.include ../spice/pommel.spice
.include supplies.inc
.include frames_hiz.inc
.include nodeset_open.inc
.param vout0={vdd/2}
Vin    sin   0 dc {vdd/2} sin({vdd/2} 0.5 100k)
Rin    sin   inp 1k
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi oi oi xk xk hiz_l test_l good pommel_open
.include ../spice/reg_cosim.spice
Vitst  itest 0 0.9
Lcoil  out   coil 10u
Rcoil  coil  far 10
Vfar   far   0 pwl(0 {vdd/2} 32u {vdd/2} 33u 0 37u 0 38u {vdd} 42u {vdd} 43u {vdd/2})
.control
save v(out) v(vdd) i(lcoil) i(vapd) i(vaps) v(xdut.gh) v(oi) v(xdut.xoc.gl)
save all
tran 10n 80u 0 20n
* every node, for the terminal voltages of every hv device (tools/stress.py)
write stress.raw
meas tran out_min_v min v(out) from=23.4u to=31u
meas tran out_max_v max v(out) from=68.4u to=80u
meas tran vdd_v avg v(vdd) from=68.4u to=80u
let over_v = out_max_v - vdd_v
let under_v = -out_min_v
meas tran ileak0 avg i(lcoil) from=35u to=37u
meas tran ileak1 avg i(lcoil) from=40u to=42u
let leak_ua = (abs(ileak0) + abs(ileak1) + abs(abs(ileak0) - abs(ileak1)))/2*1e6
let ihi = i(vapd)*1000
let ilo = i(vaps)*1000
let ismall = (ihi + ilo - abs(ihi - ilo))/2
meas tran exit_ipk_small_ma max ismall from=48u to=60u
let vgshi = v(xdut.gh) - v(oi)
meas tran vgs_hi_max_v max vgshi
meas tran vgs_lo_max_v max v(xdut.xoc.gl)
* holdg's fall after hold's at the hiz exit: the gates are released last (design review H3)
let hmid = v(xdut.hold) - v(vbuf)/2
let gmid = v(xdut.holdg) - v(vbuf)/2
meas tran t_hold when hmid=0 fall=last from=45u to=60u
meas tran t_holdg when gmid=0 fall=last from=45u to=60u
let holdg_delay_us = (t_holdg - t_hold)*1e6
print over_v under_v leak_ua holdg_delay_us
.endc
