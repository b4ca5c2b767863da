* bhiz: the bridge's high-impedance mode entered at the coil's peaks
*-------------------------------------------------------------------------------
* bhiz.sp  hiz written at +40 mA, left, and written again at -40 mA
*-------------------------------------------------------------------------------
* The 100 kHz sine of bdrive. The register writes hiz = 1 at the +40 mA peak
* (13.4 us), hiz = 0 at 20 us and hiz = 1 at the -40 mA peak (38.4 us), the
* single driver's hiz bench shortened to fit CI's time. Both outs must stay within vss - 0.5 V and
* vdd + 0.5 V (over_v, under_v), the coil current must fall under 1 mA within
* 5 us of hold (icoil_held_ma), no hv device may pass 3.6 V (tools/stress.py),
* and the smaller device of either side after the exit is exit_ipk_small_ma.
.include ../spice/pommel.spice
.include ../spice/pommel_bridge.spice
.include bridge_supplies.inc
.include frames_bhiz.inc
.param nodeset_u=0
.include nodeset_bridge.inc
Vina   sina  0 dc {vdd/2} sin({vdd/2} 0.5 100k)
Rina   sina  inpa 1k
Vinb   sinb  0 dc {vdd/2} sin({vdd/2} -0.5 100k)
Rinb   sinb  inpb 1k
Xbr    inpa outa outa inpb outb itest_a itest_b iref vbuf vddl 0 pvdd_a pvss_a pvdd_b pvss_b
+      hiz_l test_l pommel_bridge_open
.include ../spice/reg_cosim.spice
Vitsa  itest_a 0 0.9
Vitsb  itest_b 0 0.9
Lcoil  outa  coil 20u
Rcoil  coil  outb 20
.option method=gear reltol=1e-4
.control
save all
tran 10n 45u 0 20n
* every node, for the terminal voltages of every hv device (tools/stress.py)
write stress.raw

*---- hold and the coil current ------------------------------------------------
let icoil = abs(i(lcoil))*1000
let hmid_a = v(xbr.xa.hold) - v(vbuf)/2
let hmid_b = v(xbr.xb.hold) - v(vbuf)/2
meas tran t_hold1 when hmid_a=0 rise=1 from=13u
meas tran t_hold2 when hmid_a=0 rise=1 from=38u
meas tran t_hold1_b when hmid_b=0 rise=1 from=13u
let from1 = t_hold1 + 5e-6
let from2 = t_hold2 + 5e-6
meas tran icoil1 max icoil from=$&from1 to=20u
meas tran icoil2 max icoil from=$&from2 to=45u
let icoil_held_ma = (icoil1 + icoil2 + abs(icoil1 - icoil2))/2
let hold_skew_ns = abs(t_hold1_b - t_hold1)*1e9

*---- outs against the rails ---------------------------------------------------
let over_a = v(outa) - v(pvdd_a)
let over_b = v(outb) - v(pvdd_b)
meas tran over_a_v max over_a from=13u to=45u
meas tran over_b_v max over_b from=13u to=45u
meas tran out_a_min min v(outa) from=13u to=45u
meas tran out_b_min min v(outb) from=13u to=45u
let over_v = (over_a_v + over_b_v + abs(over_a_v - over_b_v))/2
let under_v = -(out_a_min + out_b_min - abs(out_a_min - out_b_min))/2

*---- exit ---------------------------------------------------------------------
let iha = i(vapda)*1000
let ila = i(vapsa)*1000
let ihb = i(vapdb)*1000
let ilb = i(vapsb)*1000
let sa = (iha + ila - abs(iha - ila))/2
let sb = (ihb + ilb - abs(ihb - ilb))/2
let both = (sa + sb + abs(sa - sb))/2
meas tran exit_ipk_small_ma max both from=20u to=32u
print icoil_held_ma over_v under_v hold_skew_ns exit_ipk_small_ma
wrdata bhiz.txt v(outa) v(outb) i(lcoil) sa sb v(xbr.xa.holdg) v(xbr.xb.holdg)
.endc
