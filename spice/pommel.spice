*-------------------------------------------------------------------------------
* pommel.spice  pommel-drive top level
*-------------------------------------------------------------------------------
* Never listed as a cell: every deck includes it. pommel_open is the same
* circuit with three loops brought out for the benches that open one (oi the
* totem pole's midpoint, fbh and fbl the buffers' senses of out, xks and xkb the
* two sides of node K), and with the register's outputs as ports.
.subckt pommel_open inp inn out itest iref vdd vbuf vddl vss pvdd pvss oi fbh fbl xks xkb hiz_l test_l
Xcore  inp inn r ib_core hold vbuf vss core_amp
Xhi    r fbh rep gh xkb ib_hi holdg vbuf vss buf_hi
Xoc    oi fbl r rep gh isns ib_lo holdg vdd vbuf vss pvd pvs out_core
Xxs    isns oi xks itest test_h ib_x hold good vbuf vss xsense
Xbias  iref hiz_h ib_core ib_hi ib_lo ib_x hold holdg good vdd vbuf vss bias
Xlshz  hiz_l hiz_h hiz_hb vddl vbuf vss lvlshift
Xlsts  test_l test_h test_hb vddl vbuf vss lvlshift

*---- metal of the 40 mA paths -------------------------------------------------
* Capacitance-only extraction drops the straps' resistance (design review R8),
* so it is put back here from the strap figures that layout/out_core.py prints
* (make layout on this revision, the kit's worst-case sheet and via values).
* One out strap stands for both devices: mlo's drain strap, the larger.
XRpd   pvdd pvd  Rparasitic r=0.072                      ; pvdd pin to mhi's drains
XRout  oi   out  Rparasitic r=0.197                      ; mlo's drains to the out pin (mhi's sources: 0.069)
XRps   pvs  pvss Rparasitic r=0.184                      ; mlo's sources to the pvss pin

*---- estimated wire loads between blocks --------------------------------------
* Nets inside out_core come from its extraction; these are the routes outside it.
XCw1   r    vss cparasitic c=100f                        ; r to both buffers and mhir, ~0.5 mm
XCw2   rep  vss cparasitic c=50f                         ; buf_hi to the core's edge
XCw4   xkb  vss cparasitic c=50f                         ; xsense to buf_hi
XCw5   isns vss cparasitic c=100f                        ; the core's edge to xsense
XCw7   hold vss cparasitic c=50f                         ; bias to core_amp and xsense
XCw10  holdg vss cparasitic c=50f                        ; bias to both buffers
XCw8   inn  vss cparasitic c=50f                         ; feedback input to core_amp
XCw9   gh   vss cparasitic c=50f                         ; buf_hi to the core's edge
.ends pommel_open

*---- the driver as a user instantiates it -------------------------------------
.subckt pommel inp inn out itest iref csn sclk sdi rst_n vdd vbuf vddl vss pvdd pvss
Xo     inp inn out itest iref vdd vbuf vddl vss pvdd pvss oi oi oi xk xk hiz_l test_l pommel_open
.include reg_cosim.spice
.ends pommel
