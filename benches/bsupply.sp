* bsupply: one bridge side's supply late at power-up or cut at a peak
*-------------------------------------------------------------------------------
* bsupply.sp  side B's pvdd late (case 1) or cut at +40 mA (2) or -40 mA (3)
*-------------------------------------------------------------------------------
* The bridge drives the 100 kHz sine of bdrive throughout. Case 1 is a
* power-up: pvdd_a, vbuf and vddl rise from 0 V in 10 us, but pvdd_b only from
* 8 us to 18 us, so side B's supply-good is late and both sides hold until it
* comes up (a start from 0 V, because an operating point with one rail down
* stopped the transient fallback at sf). Cases 2 and 3:
* pvdd_b falls to 0 V in 1 us at the coil's +40 mA peak (13.4 us) or its
* -40 mA peak (18.4 us) and stays off while side A runs on. The coil current
* must fall under 1 mA within 5 us of hold (icoil_held_ma, the largest after
* that), each out must stay within its own rails +- 0.5 V (over_v, under_v:
* above that side's pvdd, below its pvss) and no hv device may pass 3.6 V
* (tools/stress.py).
.param case=1
.param t_ev={case == 1 ? 8u : (case == 2 ? 13.4u : 18.4u)}
.param t_ramp={case == 1 ? 10u : 1u}
.param vb0={case == 1 ? 0 : 1} vb1={case == 1 ? 1 : 0}
.param up={case == 1 ? 0 : 1}
.include ../spice/pommel.spice
.include ../spice/pommel_bridge.spice
.param nodeset_u=0
.include nodeset_bridge.inc

*---- supplies, side B's pvdd switched -----------------------------------------
.param vdd=1.8 vbuf=3.3 vddl=1.2
Vsdda  sdda  0 pwl(0 {up*vdd} 10u {vdd})
Rsdda  sdda  vdda 0.5
Cdda   vdda  0 100n
Vapda  vdda  pvdd_a 0
Vsddb  sddb  0 pwl(0 {vb0*vdd} {t_ev} {vb0*vdd} {t_ev+t_ramp} {vb1*vdd})
Rsddb  sddb  vddb 0.5
Cddb   vddb  0 100n
Vapdb  vddb  pvdd_b 0
Vsbuf  sbuf  0 pwl(0 {up*vbuf} 10u {vbuf})
Rsbuf  sbuf  vbuf 0.5
Cbuf   vbuf  0 100n
Vsddl  sddl  0 pwl(0 {up*vddl} 10u {vddl})
Rsddl  sddl  vddl 0.5
Cddl   vddl  0 100n
Vapsa  pvss_a 0 0
Vapsb  pvss_b 0 0
Iref   vbuf  iref 20u
Rrefp  iref  0 100meg

*---- bridge and coil ----------------------------------------------------------
Vina   sina  0 dc {vdd/2} sin({vdd/2} 0.5 100k)
Rina   sina  inpa 1k
Vinb   sinb  0 dc {vdd/2} sin({vdd/2} -0.5 100k)
Rinb   sinb  inpb 1k
Xbr    inpa outa outa inpb outb itest_a itest_b iref vbuf vddl 0 pvdd_a pvss_a pvdd_b pvss_b
+      0 0 pommel_bridge_open
* the register idles here, so its outputs hiz_l and test_l are tied low: its event-driven
* co-simulation doubles every operating point
Vitsa  itest_a 0 0.9
Vitsb  itest_b 0 0.9
Lcoil  outa  coil 20u
Rcoil  coil  outb 20
* the case, for the control block
Vcase  ncase 0 {case}
Rcase  ncase 0 1meg
.option method=gear reltol=1e-4
.control
save all
tran 10n 28u 0 20n
* every node, for the terminal voltages of every hv device (tools/stress.py)
write stress.raw

*---- hold and the coil current ------------------------------------------------
let icoil = abs(i(lcoil))*1000
let hmid = v(xbr.xa.hold) - v(vbuf)/2
let casew = v(ncase)
let casev = casew[0]
if casev lt 1.5
  meas tran t_release when hmid=0 fall=1 from=12u
  let t_from = 5e-6
  let t_to = t_release
else
  if casev lt 2.5
    meas tran t_hold when hmid=0 rise=1 from=13.4u
  else
    meas tran t_hold when hmid=0 rise=1 from=18.4u
  end
  let t_from = t_hold + 5e-6
  let t_to = 28e-6
end
meas tran icoil_held_ma max icoil from=$&t_from to=$&t_to

*---- each out against its own rails -------------------------------------------
let over_a = v(outa) - v(pvdd_a)
let over_b = v(outb) - v(pvdd_b)
let under_a = v(pvss_a) - v(outa)
let under_b = v(pvss_b) - v(outb)
meas tran over_a_v max over_a
meas tran over_b_v max over_b
meas tran under_a_v max under_a
meas tran under_b_v max under_b
let over_v = (over_a_v + over_b_v + abs(over_a_v - over_b_v))/2
let under_v = (under_a_v + under_b_v + abs(under_a_v - under_b_v))/2
print icoil_held_ma over_v under_v over_a_v over_b_v under_a_v under_b_v
wrdata bsupply.txt v(outa) v(outb) v(pvdd_b) i(lcoil) v(xbr.xa.hold) v(xbr.xb.holdg)
.endc
