* bstab: phase margin of bridge side A, its coil to side B's output
*-------------------------------------------------------------------------------
* bstab.sp  side A's outer loop at a DC coil current iout_ma
*-------------------------------------------------------------------------------
* The rows run -40, 0 and +40 mA. Voltage injection at side A's inverting
* input, as stab.sp does for a single driver: T = -v(outa)/v(inna). Side B
* runs closed, so side A sees the coil in series with B's output impedance.
.param iout_ma=0
.include ../spice/pommel.spice
.include ../spice/pommel_bridge.spice
.include bridge_supplies.inc
.param nodeset_u={iout_ma/40}
.include nodeset_bridge.inc
Vina   sina  0 {vdd/2 + iout_ma*0.01}
Rina   sina  inpa 1k
Vinb   sinb  0 {vdd/2 - iout_ma*0.01}
Rinb   sinb  inpb 1k
Xbr    inpa inna outa inpb outb itest_a itest_b iref vbuf vddl 0 pvdd_a pvss_a pvdd_b pvss_b
+      0 0 pommel_bridge_open
* the register idles here, so its outputs hiz_l and test_l are tied low: its event-driven
* co-simulation doubles every operating point
Vitsa  itest_a 0 0.9
Vitsb  itest_b 0 0.9
Lcoil  outa  coil 20u
Rcoil  coil  outb 20
Vinj   inna  outa dc 0 ac 1
.control
save v(outa) v(inna)
ac dec 20 1k 200meg
let tl = -v(outa)/v(inna)
let tdb = db(tl)
let tph = cph(tl)*180/pi
meas ac ugf when tdb=0
meas ac phu find tph at=ugf
let pm_deg = 180 - abs(phu)
let ugf_mhz = ugf/1e6
print pm_deg ugf_mhz
wrdata bstab.txt tdb tph
.endc
