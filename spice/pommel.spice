*-------------------------------------------------------------------------------
* pommel.spice  pommel-drive top level
*-------------------------------------------------------------------------------
* signoff/pommel.toml never lists this file, because its decks include it.
* pommel_open is the benches' wrapper, with three loops brought out for the
* benches that open one (oi the totem pole's midpoint, fbh and fbl the buffers'
* senses of out, xks and xkb the two sides of node K), the register's outputs as
* ports, and the straps and route loads that the extractions lack. A deck
* of pommel_open ties out, fbh and fbl to oi and joins xks to xkb to get the
* closed driver. good, the bias block's supply-good, is brought out for the
* bridge (spice/pommel_bridge.spice), whose one hold takes both sides'.
.subckt pommel_open inp inn out itest iref vdd vbuf vddl vss pvdd pvss oi fbh fbl xks xkb hiz_l test_l good
Xcore  inp inn r ib_core hold vbuf vss core_amp
Xhi    r fbh rep gh xkb ib_hi holdg vbuf vss buf_hi
Xoc    oi fbl r rep gh isns ib_lo holdg vdd vbuf vss pvd pvs out_core
Xxs    isns oi xks itest test_h ib_x hold good vbuf vss xsense
Xbias  iref hiz_h ib_core ib_hi ib_lo ib_x hold holdg good vdd vbuf vss bias
Xlshz  hiz_l hiz_h hiz_hb vddl vbuf vss lvlshift
Xlsts  test_l test_h test_hb vddl vbuf vss lvlshift

*---- metal of the 40 mA paths -------------------------------------------------
* Capacitance-only extraction drops the straps' resistance (design review R8),
* so it is put back here: out_core's straps as layout/out_core.py prints them,
* plus the macro's TopMetal1 bus from the pin to the strip's far end as
* layout/pommel_open.py prints it (make layout at this revision, the kit's
* worst-case sheet and via values). The far end bounds the path; current taken
* in along the strip sees about a third of the bus. One out strap stands for both
* devices: mlo's drain strap, the larger.
XRpd   pvdd pvd  Rparasitic r=0.323                      ; 0.072 strap + 0.251 bus
XRout  oi   out  Rparasitic r=0.416                      ; 0.197 strap + 0.219 bus
XRps   pvs  pvss Rparasitic r=0.487                      ; 0.184 strap + 0.303 bus

*---- route loads between blocks -----------------------------------------------
* Each route's capacitance to ground from the kit's area and fringe values, as
* layout/pommel_open.py prints it for the drawn macro (make layout at this
* revision). Nets inside a block come from its extraction.
XCw1   r       vss cparasitic c=10.4f
XCw2   rep     vss cparasitic c=4.6f
XCw3   gh      vss cparasitic c=3.9f
XCw4   xkb     vss cparasitic c=9.6f
XCw5   isns    vss cparasitic c=21.9f
XCw6   hold    vss cparasitic c=21.0f
XCw7   holdg   vss cparasitic c=23.7f
XCw8   good    vss cparasitic c=19.5f
XCw9   ib_core vss cparasitic c=26.0f
XCw10  ib_hi   vss cparasitic c=19.1f
XCw11  ib_lo   vss cparasitic c=22.0f
XCw12  ib_x    vss cparasitic c=26.7f
XCw13  hiz_h   vss cparasitic c=8.2f
XCw14  test_h  vss cparasitic c=5.0f
XCw15  inp     vss cparasitic c=8.2f
XCw16  inn     vss cparasitic c=7.5f
XCw17  itest   vss cparasitic c=9.2f
.ends pommel_open

*---- the drawn macro ----------------------------------------------------------
* The connectivity that LVS compares with the drawn macro: the loops joined
* inside, one net a pin, and no ideal R or C, because signoff's LVS fails ideal
* elements. Its instance and net names are pommel_open's, so the flat
* extraction names them predictably (xbias/db becomes xbias_db).
.subckt pommel_macro inp inn out itest iref vdd vbuf vddl vss pvdd pvss hiz_l test_l
Xcore  inp inn r ib_core hold vbuf vss core_amp
Xhi    r out rep gh xk ib_hi holdg vbuf vss buf_hi
Xoc    out out r rep gh isns ib_lo holdg vdd vbuf vss pvdd pvss out_core
Xxs    isns out xk itest test_h ib_x hold good vbuf vss xsense
Xbias  iref hiz_h ib_core ib_hi ib_lo ib_x hold holdg good vdd vbuf vss bias
Xlshz  hiz_l hiz_h hiz_hb vddl vbuf vss lvlshift
Xlsts  test_l test_h test_hb vddl vbuf vss lvlshift
.ends pommel_macro

*---- the driver as a user instantiates it -------------------------------------
.subckt pommel inp inn out itest iref csn sclk sdi rst_n vdd vbuf vddl vss pvdd pvss
Xmacro inp inn out itest iref vdd vbuf vddl vss pvdd pvss hiz_l test_l pommel_macro
.include reg_cosim.spice
.ends pommel
