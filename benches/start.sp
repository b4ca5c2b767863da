* start: power-up and power-down in three supply orders (design review R6): seq = 1 (vbuf, vdd, vddl),
* 2 (vdd, vddl, vbuf), 3 (vddl, vbuf, vdd). Each supply rises in 10 us, one after another from t = 0,
* so the last reaches 90% at 29 us; inp is 0.2 V above mid-rail until 80 us, then 0.2 V below until
* 130 us; then the supplies fall in the reverse order. A driver that never starts would leave the
* coil at zero, so it counts as started only when the coil current has reached +20 mA and holds
* within +-2 mA from then to 80 us, and then reaches and holds -20 mA +-2 mA over 120-130 us.
* miss = 1, 2 or 3 holds vdd, vbuf or vddl absent for the whole run (the bench absent: with a rail
* missing, neither device may turn on).
* Prints settle_us: from the last supply at 90% until the coil current last entered the +20 mA band
* (0 if it was there already, 1000 when either band is missed), ipk_small_ma (the peak smaller
* power-device current over power-up to 75 us and power-down from 135 us; the input step between is
* the shoot bench's matter), glitch_ma (the largest coil current before both of the driver's
* rails, vdd and vbuf, are up), vgs_hi_max_v, vgs_lo_max_v and holdg_delay_us (holdg's last fall
* after hold's, over power-up; with a supply absent hold never falls and it is not measured).
.param seq=1
.param t_buf={seq==1 ? 0 : seq==2 ? 20u : 10u}
.param t_dd={seq==1 ? 10u : seq==2 ? 0 : 20u}
.param t_ddl={seq==1 ? 20u : seq==2 ? 10u : 0}
.param d_buf={170u - t_buf} d_dd={170u - t_dd} d_ddl={170u - t_ddl}
.param miss=0
.param k_dd={miss==1 ? 0 : 1} k_buf={miss==2 ? 0 : 1} k_ddl={miss==3 ? 0 : 1}
.param t_drv={max(t_dd, t_buf) + 9u}
.include ../spice/pommel.spice
.include supplies_ramp.inc
.include regidle.inc
Ein    sin0  0 sdd 0 0.5
Voff   sin   sin0 pwl(0 0.2 80u 0.2 80.05u -0.2)
Rin    sin   inp 1k
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi oi oi xk xk hiz_l test_l good pommel_open
.include ../spice/reg_cosim.spice
Vitst  itest 0 0.9
Vacoil out   cin 0
Lcoil  cin   coil 10u
Rcoil  coil  vmid 10
* a marker for the control block: 0 until both of the driver's rails are up, then 1
Vmark  mark  0 pwl(0 0 {t_drv} 0 {t_drv+1n} 1)
Rmark  mark  0 1meg
* the absent supply's number, for the control block
Vmiss  missv 0 {miss}
.control
save v(mark) v(missv) i(vacoil) i(vapd) i(vaps) v(xdut.gh) v(oi) v(xdut.xoc.gl)
save all
tran 20n 190u 0 50n
* every node, for the terminal voltages of every hv device (tools/stress.py)
write stress.raw
let icoil = i(vacoil)*1000
let outp = abs(icoil - 20) gt 2
let outn = abs(icoil + 20) gt 2
let tp = outp*time
meas tran t_last max tp from=29u to=80u
meas tran in_p avg outp from=78u to=80u
meas tran in_n avg outn from=120u to=130u
let ok = (1 - in_p)*(1 - in_n)
let late = (t_last - 29u + abs(t_last - 29u))/2
let settle_us = ok*late*1e6 + (1 - ok)*1000
let ihi = i(vapd)*1000
let ilo = i(vaps)*1000
let ismall = (ihi + ilo - abs(ihi - ilo))/2
meas tran ipk_up max ismall from=0 to=75u
meas tran ipk_down max ismall from=135u to=190u
let ipk_small_ma = (ipk_up + ipk_down + abs(ipk_up - ipk_down))/2
let early = abs(icoil)*(1 - v(mark))
meas tran glitch_ma max early
let vgshi = v(xdut.gh) - v(oi)
meas tran vgs_hi_max_v max vgshi
meas tran vgs_lo_max_v max v(xdut.xoc.gl)
print settle_us ipk_small_ma
* holdg's fall after hold's at power-up: the gates are released last (design review H3).
* With a supply absent hold never falls, so there is nothing to measure.
let hmid = v(xdut.hold) - v(vbuf)/2
let gmid = v(xdut.holdg) - v(vbuf)/2
let missing = v(missv)[0]
if missing < 0.5
  meas tran t_hold when hmid=0 fall=last from=0 to=75u
  meas tran t_holdg when gmid=0 fall=last from=0 to=75u
  let holdg_delay_us = (t_holdg - t_hold)*1e6
  print holdg_delay_us
end
.endc
