* bdrive: the bridge driving its coil, 100 kHz sine
*-------------------------------------------------------------------------------
* bdrive.sp  bridge into 20 Ohm + 20 uH, anti-phase sine at 100 kHz
*-------------------------------------------------------------------------------
* Each side swings vpk about vcm, so 2 vpk across the coil's 23.6 Ohm at
* 100 kHz: 0.5 V gives 42.3 mA, 0.4724 V gives 40 mA. Three cycles settle and
* the last two are written for the harmonics (tools/harmonics.py); bdrive_wave.txt
* holds the waveforms that tools/plot_bridge.py draws.
.param vpk=0.5
.include ../spice/pommel.spice
.include ../spice/pommel_bridge.spice
.include bridge_supplies.inc
.param nodeset_u=0
.include nodeset_bridge.inc
Vina   sina  0 dc {vdd/2} sin({vdd/2} {vpk} 100k)
Rina   sina  inpa 1k
Vinb   sinb  0 dc {vdd/2} sin({vdd/2} {-vpk} 100k)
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
save i(lcoil) i(vapda) i(vapsa) i(vapdb) i(vapsb) v(outa) v(outb)
tran 10n 50u 0 20n

*---- coil current -------------------------------------------------------------
let icoil = i(lcoil)*1000
meas tran ipos max icoil from=30u to=50u
meas tran ineg min icoil from=30u to=50u
let ipk_min_ma = (ipos - ineg - abs(ipos + ineg))/2

*---- smaller device of each side ----------------------------------------------
let iha = i(vapda)*1000
let ila = i(vapsa)*1000
let ihb = i(vapdb)*1000
let ilb = i(vapsb)*1000
let sa = (iha + ila - abs(iha - ila))/2
let sb = (ihb + ilb - abs(ihb - ilb))/2
meas tran ix_a_ma max sa from=30u to=50u
meas tran ix_b_ma max sb from=30u to=50u
print ipk_min_ma ix_a_ma ix_b_ma
wrdata bdrive.txt icoil
wrdata bdrive_wave.txt icoil v(outa) v(outb) iha ila ihb ilb
.endc
