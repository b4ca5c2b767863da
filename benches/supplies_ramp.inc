* Supplies that ramp: the start and absent benches. Each of vdd, vbuf and vddl rises from 0 in 10 us,
* starting at t_dd, t_buf and t_ddl, and falls in 10 us from d_dd, d_buf and d_ddl; k_dd, k_buf and
* k_ddl (1 or 0) say whether the supply is there at all. Otherwise as supplies.inc: 0.5 Ohm, bench
* decoupling, pvdd and pvss through their own ammeters, iref from vbuf, and the coil's mid-rail
* following vdd/2.
.param vdd=1.8 vbuf=3.3 vddl=1.2
Vsdd   sdd   0 pwl(0 0 {t_dd} 0 {t_dd+10u} {k_dd*vdd} {d_dd} {k_dd*vdd} {d_dd+10u} 0)
Rsdd   sdd   vdd 0.5
Cdd    vdd   0 1u
Vapd   vdd   pvdd 0
Vsbuf  sbuf  0 pwl(0 0 {t_buf} 0 {t_buf+10u} {k_buf*vbuf} {d_buf} {k_buf*vbuf} {d_buf+10u} 0)
Rsbuf  sbuf  vbuf 0.5
Cbuf   vbuf  0 1u
Vsddl  sddl  0 pwl(0 0 {t_ddl} 0 {t_ddl+10u} {k_ddl*vddl} {d_ddl} {k_ddl*vddl} {d_ddl+10u} 0)
Rsddl  sddl  vddl 0.5
Cddl   vddl  0 100n
Vaps   pvss  0 0
Iref   vbuf  iref 10u
Rrefp  iref  0 100meg
Emid   vmid  0 sdd 0 0.5
