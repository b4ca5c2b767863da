* bshoot: shoot-through of both bridge sides under an anti-phase square
*-------------------------------------------------------------------------------
* bshoot.sp  +-40 mA square at 20 kHz through the coil
*-------------------------------------------------------------------------------
* Each side steps by +-0.4 V about vcm in anti-phase, 0.8 V across the coil's
* 20 Ohm. As shoot.sp, the square starts from rest with a 12.5 us half, so
* the cross-current loops' averages sit at the centre of their ripple. The
* edges at 38 and 63 us are measured, after one whole period.
.include ../spice/pommel.spice
.include ../spice/pommel_bridge.spice
.include bridge_supplies.inc
.param nodeset_u=0
.include nodeset_bridge.inc
.param hi={vdd/2+0.4} lo={vdd/2-0.4} v0={vdd/2}
Vina   sina  0 pwl(0 {v0} 0.5u {v0} 0.55u {hi} 13u {hi} 13.05u {lo} 38u {lo} 38.05u {hi}
+                  63u {hi} 63.05u {lo} 76u {lo})
Rina   sina  inpa 1k
Vinb   sinb  0 pwl(0 {v0} 0.5u {v0} 0.55u {lo} 13u {lo} 13.05u {hi} 38u {hi} 38.05u {lo}
+                  63u {lo} 63.05u {hi} 76u {hi})
Rinb   sinb  inpb 1k
Xbr    inpa outa outa inpb outb itest_a itest_b iref vbuf vddl 0 pvdd_a pvss_a pvdd_b pvss_b
+      0 0 pommel_bridge_open
* the register idles here, so its outputs hiz_l and test_l are tied low: its event-driven
* co-simulation doubles every operating point
Vitsa  itest_a 0 0.9
Vitsb  itest_b 0 0.9
Lcoil  outa  coil 20u
Rcoil  coil  outb 20
.option method=gear reltol=1e-4
.control
save i(lcoil) i(vapda) i(vapsa) i(vapdb) i(vapsb)
* step: at most 25 ns, as shoot.sp
tran 5n 76u 0 25n

*---- smaller device of each side ----------------------------------------------
let iha = i(vapda)*1000
let ila = i(vapsa)*1000
let ihb = i(vapdb)*1000
let ilb = i(vapsb)*1000
let sa = (iha + ila - abs(iha - ila))/2
let sb = (ihb + ilb - abs(ihb - ilb))/2
meas tran ipk_a_ma max sa from=36u to=76u
meas tran ipk_b_ma max sb from=36u to=76u
let ipk_small_ma = (ipk_a_ma + ipk_b_ma + abs(ipk_a_ma - ipk_b_ma))/2
meas tran icoil_max_a max i(lcoil) from=36u to=76u
meas tran icoil_min_a min i(lcoil) from=36u to=76u
let icoil_pk_ma = 1000*(icoil_max_a - icoil_min_a - abs(icoil_max_a + icoil_min_a))/2
print ipk_small_ma ipk_a_ma ipk_b_ma icoil_pk_ma
.endc
