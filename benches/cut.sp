* cut: a supply lost at a 40 mA coil peak (design review R3)
*-------------------------------------------------------------------------------
* cut.sp  vdd or vbuf falls to 0 while the coil carries 40 mA
*-------------------------------------------------------------------------------
* The 100 kHz sine of drive. At the +40 mA peak (pk = 1, 23.4 us) or the -40 mA
* peak (pk = -1, 28.4 us) one supply falls to 0 in 1 us and stays off: cut = 1
* is vdd, cut = 2 is vbuf. vmid follows vdd's source, as in supplies_ramp.inc,
* so that the coil's far end is not left driving out after vdd is gone.
* over_v is the largest V(out) - V(vdd) and under_v the largest -V(out), both
* from the cut to the end; below zero when out stays inside the rails.
.param pk=1 cut=1
.param t_cut={pk > 0 ? 23.4u : 28.4u}
.param k_dd={cut==1 ? 0 : 1} k_buf={cut==2 ? 0 : 1}
.param vdd=1.8 vbuf=3.3 vddl=1.2
.include ../spice/pommel.spice
.include regidle.inc
.include nodeset_open.inc
.param vout0={vdd/2}

*---- supplies -----------------------------------------------------------------
Vsdd   sdd   0 pwl(0 {vdd} {t_cut} {vdd} {t_cut+1u} {k_dd*vdd})
Rsdd   sdd   vdd 0.5
Cdd    vdd   0 1u
Vapd   vdd   pvdd 0
Vsbuf  sbuf  0 pwl(0 {vbuf} {t_cut} {vbuf} {t_cut+1u} {k_buf*vbuf})
Rsbuf  sbuf  vbuf 0.5
Cbuf   vbuf  0 1u
Vsddl  sddl  0 {vddl}
Rsddl  sddl  vddl 0.5
Cddl   vddl  0 100n
Vaps   pvss  0 0
Iref   vbuf  iref 10u
Rrefp  iref  0 100meg
Emid   vmid  0 sdd 0 0.5

*---- driver and coil ----------------------------------------------------------
Vin    sin   0 dc {vdd/2} sin({vdd/2} 0.5 100k)
Rin    sin   inp 1k
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi oi oi xk xk hiz_l test_l good pommel_open
.include ../spice/reg_cosim.spice
Vitst  itest 0 0.9
Lcoil  out   coil 10u
Rcoil  coil  vmid 10
* a marker for the control block: 0 before the cut, then 1
Vmark  mark  0 pwl(0 0 {t_cut} 0 {t_cut+1n} 1)
Rmark  mark  0 1meg
.option method=gear reltol=1e-4
.control
save v(mark) v(out) v(vdd) i(lcoil) i(vapd) i(vaps) v(xdut.gh) v(oi) v(xdut.xoc.gl)
tran 10n 45u 0 20n
meas tran tc when v(mark)=0.5

*---- excursions ---------------------------------------------------------------
let above = v(out) - v(vdd)
meas tran icoil_cut find i(lcoil) at=tc
meas tran out_max_v max v(out) from=tc to=45u
meas tran out_min_v min v(out) from=tc to=45u
meas tran over_v max above from=tc to=45u
let under_v = -out_min_v
let icoil_cut_ma = icoil_cut*1000

*---- devices ------------------------------------------------------------------
* The gate-source voltages are taken as magnitudes, because a rail that falls
* under a floating gate can reverse them.
let ihi = i(vapd)*1000
let ilo = i(vaps)*1000
let ismall = (ihi + ilo - abs(ihi - ilo))/2
meas tran ipk_small_ma max ismall from=tc to=45u
let vgshi = abs(v(xdut.gh) - v(oi))
let vgslo = abs(v(xdut.xoc.gl))
meas tran vgs_hi_max_v max vgshi from=tc to=45u
meas tran vgs_lo_max_v max vgslo from=tc to=45u
print icoil_cut_ma over_v under_v ipk_small_ma
.endc
