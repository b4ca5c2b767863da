* Common set-up of the bridge benches: as supplies.inc for a single driver, with a pvdd source, 0.5 Ohm
* and bench decoupling for each side (each side's vdd is its pvdd), pvdd and pvss of each side
* through their own ammeters, 20 uA into the shared iref, and vcm, the inputs' common level.
.param vdd=1.8 vbuf=3.3 vddl=1.2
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
Vcm    vcm   0 {vdd/2}
