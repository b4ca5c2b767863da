* drive_macro: the drawn macro driving the coil at 100 kHz
*-------------------------------------------------------------------------------
* drive_macro.sp  pommel_macro driving the coil, straps at its pins
*-------------------------------------------------------------------------------
* The sine of drive (0.5 V into the coil's 11.8 Ohm at 100 kHz). signoff puts
* pommel_macro's netlist in the deck, so the deck does not include pommel.spice.
* Each strap is a deck resistor in series with a pin, because LVS compares the
* macro with no ideal R in it.
.include supplies.inc
.include regidle.inc
.include nodeset_macro.inc
.param vout0={vdd/2}

*---- straps and buses of the 40 mA paths --------------------------------------
* out_core's straps (layout/out_core.py) plus the macro's TopMetal1 bus from the
* pin to the strip's far end (layout/pommel_open.py), make layout at this revision
.param rstrap_out=0.416                                  ; 0.197 mlo's drains + 0.219 bus
.param rstrap_pvdd=0.323                                 ; 0.072 mhi's drains + 0.251 bus
.param rstrap_pvss=0.487                                 ; 0.184 mlo's sources + 0.303 bus
Rsout  oi    out   {rstrap_out}
Rspd   pvdd  pvd   {rstrap_pvdd}
Rsps   pvs   pvss  {rstrap_pvss}

*---- driver and coil ----------------------------------------------------------
Vin    sin   0 dc {vdd/2} sin({vdd/2} 0.5 100k)
Rin    sin   inp 1k
Xdut   inp out oi itest iref vdd vbuf vddl 0 pvd pvs hiz_l test_l pommel_macro
.include ../spice/reg_cosim.spice
Vitst  itest 0 0.9
Lcoil  out   coil 10u
Rcoil  coil  vmid 10
.option method=gear reltol=1e-4
.control
set num_threads=1
save i(lcoil) i(vapd) i(vaps)
tran 10n 50u 0 20n

*---- coil and device currents -------------------------------------------------
let ihi = i(vapd)*1000
let ilo = i(vaps)*1000
let icoil = i(lcoil)*1000
let ismall = (ihi + ilo - abs(ihi - ilo))/2
meas tran ipos max icoil from=30u to=50u
meas tran ineg min icoil from=30u to=50u
let ipk_min_ma = (ipos - ineg - abs(ipos + ineg))/2
meas tran ix_max_ma max ismall from=30u to=50u
print ipk_min_ma ix_max_ma
.endc
