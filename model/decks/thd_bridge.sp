* thd_bridge: coil current of the bridge at 100 kHz, 40 mA peak
*-------------------------------------------------------------------------------
* thd_bridge.sp  bridge into 20 Ohm + 20 uH, for the transistors' THD
*-------------------------------------------------------------------------------
* The set-up of the bridge benches, with each side's input asking 0.4724 V
* peak about mid-rail, so 0.9448 V across the coil's 23.6 Ohm at 100 kHz gives
* 40 mA peak. The register is idle, so hiz_l and test_l are held at 0 V. Four
* periods settle and the last two are measured.
.include header.spice
.include cells.spice
.include pommel_open.spice
.include pommel_bridge_open.spice
.include bridge_hold.spice

*---- supplies -----------------------------------------------------------------
* Each side's vdd is its own pvdd, through its own ammeter; iref takes 10 uA a side.
Vsdda  sdda  0 {vdd}
Rsdda  sdda  vdda 0.5
Cdda   vdda  0 100n
Vapda  vdda  pvdd_a 0
Vsddb  sddb  0 {vdd}
Rsddb  sddb  vddb 0.5
Cddb   vddb  0 100n
Vapdb  vddb  pvdd_b 0
Vsbuf  sbuf  0 {vbuf}
Rsbuf  sbuf  vbuf 0.5
Cbuf   vbuf  0 100n
Vsddl  sddl  0 {vddl}
Rsddl  sddl  vddl 0.5
Cddl   vddl  0 100n
Vapsa  pvss_a 0 0
Vapsb  pvss_b 0 0
Iref   vbuf  iref 20u
Rrefp  iref  0 100meg
Vitsa  itest_a 0 0.9
Vitsb  itest_b 0 0.9

*---- bridge and coil ----------------------------------------------------------
Vina   sina  0 dc {vdd/2} sin({vdd/2} 0.4724 100k)   ; +v/2, 40 mA times 23.6 Ohm over two
Rina   sina  inpa 1k
Vinb   sinb  0 dc {vdd/2} sin({vdd/2} -0.4724 100k)  ; -v/2
Rinb   sinb  inpb 1k
Xbr    inpa outa outa inpb outb itest_a itest_b iref vbuf vddl 0 pvdd_a pvss_a pvdd_b pvss_b
+      0 0 pommel_bridge_open
Lcoil  outa  coil 20u
Rcoil  coil  outb 20

.param nodeset_u=0
.include nodeset_bridge.inc

.option method=gear reltol=1e-4
.control
save i(lcoil) v(outa) v(outb)
tran 10n 60u 38u 10n
wrdata thd_bridge_wave.txt i(lcoil) v(outa)
.endc
.end
