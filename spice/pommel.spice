* pommel: the whole pommel-drive driver (top level; not a leaf cell, so it is never listed in signoff).
* Class-AB coil driver: core_amp sets V'0 on r; buf_hi (mhi's floating buffer) and out_core (the
* totem pole with buf_lo) follow r to out; xsense closes the cross-current loop on buf_hi's node K;
* bias feeds every block from iref and holds both gates at vss until the supplies are good; the
* register (d_cosim, Icarus) sets hiz and test through two level shifters.
* Ports: inp inn out itest iref csn sclk sdi rst_n vdd vbuf vddl vss pvdd pvss
*   pvdd feeds mhi's drain only and pvss takes mlo, mlor and msns only (design review R9).
* Estimated, until out_core is drawn: each 40 mA path's metal is 1 Ohm (0.5 Ohm a segment:
* pvdd-drain, source/drain-out, source-pvss; design review R8), and wire loads on the top nets.
* pommel_open has the same circuit with three loops brought out, for the benches that open one:
*   oi  the totem pole's output node (out is oi through the out strap's metal);
*   fbh buf_hi's sense of out, fbl buf_lo's sense of out (the local loops, design review R15);
*   xks xsense's output into node K, xkb buf_hi's node-K input (the cross-current loop);
*   hiz_l test_l the register's two outputs (vddl logic), so that a bench of pommel_open holds them
*   low (the reset state) without the co-simulation.
.subckt pommel_open inp inn out itest iref vdd vbuf vddl vss pvdd pvss oi fbh fbl xks xkb hiz_l test_l
Xcore  inp inn r ib_core hold vbuf vss core_amp
Xhi    r fbh rep gh xkb ib_hi hold vbuf vss buf_hi
Xoc    oi fbl r rep gh isns ib_lo hold vdd vbuf vss pvd pvs out_core
Xxs    isns oi xks itest test_h ib_x hold good vbuf vss xsense
Xbias  iref hiz_h ib_core ib_hi ib_lo ib_x hold good vdd vbuf vss bias
Xlshz  hiz_l hiz_h hiz_hb vddl vbuf vss lvlshift
Xlsts  test_l test_h test_hb vddl vbuf vss lvlshift
* estimated metal of the 40 mA paths (kit's Rparasitic, follows the corner)
XRpd   pvdd pvd Rparasitic r=0.5                         ; pvdd pin to mhi's drains
XRout  oi   out Rparasitic r=0.5                          ; the totem pole's midpoint to the out pin
XRps   pvs  pvss Rparasitic r=0.5                        ; mlo's sources to the pvss pin
* estimated wire loads (kit's cparasitic) on the nets between blocks
XCw1   r    vss cparasitic c=100f                         ; r runs to both buffers and mhir: ~0.5 mm
XCw2   rep  vss cparasitic c=50f                          ; buf_hi to mhir in the core
XCw3   gh   vss cparasitic c=150f                         ; buf_hi to mhi's 200 gate fingers
XCw4   xkb  vss cparasitic c=50f                          ; xsense to buf_hi
XCw5   isns vss cparasitic c=100f                        ; msns's drain in the core to xsense
XCw6   oi   vss cparasitic c=300f                         ; the output strap across the power array
XCw7   hold vss cparasitic c=100f                        ; bias to four blocks
XCw8   inn  vss cparasitic c=50f                          ; the feedback input to core_amp
.ends pommel_open

* The driver as a user instantiates it: every loop closed.
.subckt pommel inp inn out itest iref csn sclk sdi rst_n vdd vbuf vddl vss pvdd pvss
Xo     inp inn out itest iref vdd vbuf vddl vss pvdd pvss oi oi oi xk xk hiz_l test_l pommel_open
.include reg_cosim.spice
.ends pommel
