* beven: even harmonics of the bridge against a single driver at 3 mA peak
*-------------------------------------------------------------------------------
* beven.sp  bridge and single driver side by side, 3 mA peak at 100 kHz
*-------------------------------------------------------------------------------
* At small amplitude the crossover of each side is asymmetric, so a single
* driver's distortion is mostly second harmonic; the bridge cancels the even
* harmonics as far as its two sides match. The bridge (xbr) into 20 Ohm +
* 20 uH and a single driver (xdut) into 10 Ohm + 10 uH, each at 3 mA peak,
* share vbuf and vddl, with the register idle; each has its own output
* rail and reference. Both coil currents of the last two periods are written
* for tools/harmonics.py.
.include ../spice/pommel.spice
.include ../spice/pommel_bridge.spice
.include bridge_supplies.inc
.param vout0={vdd/2}
.include nodeset_open.inc
.include nodeset_bridge.inc
.param vpk=0.03543

*---- bridge -------------------------------------------------------------------
Vina   sina  0 dc {vdd/2} sin({vdd/2} {vpk} 100k)
Rina   sina  inpa 1k
Vinb   sinb  0 dc {vdd/2} sin({vdd/2} {-vpk} 100k)
Rinb   sinb  inpb 1k
Xbr    inpa outa outa inpb outb itest_a itest_b iref vbuf vddl 0 pvdd_a pvss_a pvdd_b pvss_b
+      0 0 pommel_bridge_open
Vitsa  itest_a 0 0.9
Vitsb  itest_b 0 0.9
Lcoil  outa  coil 20u
Rcoil  coil  outb 20

*---- single driver ------------------------------------------------------------
Vsdd   sdd   0 {vdd}
Rsdd   sdd   vdd 0.5
Cdd    vdd   0 100n
Vapd   vdd   pvdd 0
Vaps   pvss  0 0
Iref1  vbuf  iref1 10u
Vin    sin   0 dc {vdd/2} sin({vdd/2} {vpk} 100k)
Rin    sin   inp 1k
Xdut   inp out out itest iref1 vdd vbuf vddl 0 pvdd pvss oi oi oi xk xk 0 0 good pommel_open
Vitst  itest 0 0.9
Lse    out   cse 10u
Rse    cse   vcm 10
* the register idles here, so its outputs hiz_l and test_l are tied low: its event-driven
* co-simulation doubles every operating point
.option method=gear reltol=1e-4
.control
save i(lcoil) i(lse)
tran 10n 50u 0 20n
let ibridge = i(lcoil)*1000
let isingle = i(lse)*1000
meas tran ib_pk max ibridge from=30u to=50u
meas tran is_pk max isingle from=30u to=50u
print ib_pk is_pk
wrdata beven.txt ibridge isingle
.endc
