* brest: the bridge at rest, its coil's DC current and its supply current
*-------------------------------------------------------------------------------
* brest.sp  both inputs at vcm, operating point
*-------------------------------------------------------------------------------
* Nothing ties the coil to a mid-rail, so the two sides' offsets set its DC
* current through the coil's 20 Ohm. icoil_ma is that current, of either
* sign; icoil_abs_ma its size. isupply_ma is the current of both pvdd rails and
* vbuf, as the single driver's supply row counts vdd and vbuf.
.include ../spice/pommel.spice
.include ../spice/pommel_bridge.spice
.include bridge_supplies.inc
.param nodeset_u=0
.include nodeset_bridge.inc
Rina   vcm   inpa 1k
Rinb   vcm   inpb 1k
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
op
let icoil_ma = i(lcoil)*1000
let icoil_abs_ma = abs(icoil_ma)
let isupply_ma = -(i(vsdda) + i(vsddb) + i(vsbuf))*1000
let iq_a_ma = i(vapda)*1000
let iq_b_ma = i(vapdb)*1000
print icoil_ma icoil_abs_ma isupply_ma iq_a_ma iq_b_ma
.endc
