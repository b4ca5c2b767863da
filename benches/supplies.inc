* Common bench set-up of pommel-drive (architecture section 4), included by every deck that runs the
* whole driver: supplies through 0.5 Ohm with bench decoupling at the pins, pvdd and pvss through their
* own ammeters, the 10 uA bench reference into iref, the coil's mid-rail, and the register's pins.
* Corner values come from {vdd} {vbuf} {vddl}; the defaults below are tt, for runs by hand.
* Decoupling 100 nF: with 1 uF the operating point's transient fallback stopped at random ("timestep
* too small") at a few corners and loads; at 100 nF those passed (the one phase margin compared, stab_local
* at ff, 1.98 V, -40 C, wcs, -40 mA, moved 0.0002 deg).
.param vdd=1.8 vbuf=3.3 vddl=1.2
Vsdd   sdd   0 {vdd}
Rsdd   sdd   vdd 0.5
Cdd    vdd   0 100n
Vapd   vdd   pvdd 0
Vsbuf  sbuf  0 {vbuf}
Rsbuf  sbuf  vbuf 0.5
Cbuf   vbuf  0 100n
Vsddl  sddl  0 {vddl}
Rsddl  sddl  vddl 0.5
Cddl   vddl  0 100n
Vaps   pvss  0 0
Iref   vbuf  iref 10u
Rrefp  iref  0 100meg
Vmid   vmid  0 {vdd/2}
