*-------------------------------------------------------------------------------
* pommel_bridge.spice  H-bridge twin: two drivers across a floating coil
*-------------------------------------------------------------------------------
* Sides A and B are pommel_open drivers, each a follower of its own input, the
* coil between outa and outb. vbuf, vddl, vss and iref are shared; iref takes
* 20 uA, 10 uA for each side's bias. Each side's vdd is its own pvdd, so that its
* supply-good watches the rail of its power device: a pvdd that is late or cut
* holds that side, and bridge_hold then holds the other (design review H4).
* pommel_bridge_open is the benches' wrapper: side A's inverting input is a
* port, so that a bench can open the outer loop of side A, and the register's
* two outputs are ports. pommel_bridge is the bridge as a user instantiates it.
.subckt pommel_bridge_open inpa inna outa inpb outb itest_a itest_b iref vbuf vddl vss
+ pvdd_a pvss_a pvdd_b pvss_b hiz_l test_l
XA     inpa inna outa itest_a iref pvdd_a vbuf vddl vss pvdd_a pvss_a oa oa oa xka xka hz_l test_l
+      gooda pommel_open
XB     inpb outb outb itest_b iref pvdd_b vbuf vddl vss pvdd_b pvss_b ob ob ob xkb xkb hz_l test_l
+      goodb pommel_open
Xhold  hiz_l gooda goodb hz_l vddl vss bridge_hold

*---- route loads between the sides (estimates) --------------------------------
* The bridge is not drawn. The estimate places the two macros mirrored, their
* right edges (iref, hiz_l and test_l pins) 40 um apart with bridge_hold between,
* and each side's good brought out from its bias block: about 200 um a net at
* the 0.09 fF/um that layout/pommel_open.py prints for the macro's own routes.
XCwga  gooda   vss cparasitic c=20f
XCwgb  goodb   vss cparasitic c=20f
XCwhz  hz_l    vss cparasitic c=20f
XCwts  test_l  vss cparasitic c=20f
XCwir  iref    vss cparasitic c=20f
.ends pommel_bridge_open

*---- the bridge as a user instantiates it -------------------------------------
.subckt pommel_bridge inpa inpb outa outb itest_a itest_b iref csn sclk sdi rst_n vbuf vddl vss
+ pvdd_a pvss_a pvdd_b pvss_b
Xbridge inpa outa outa inpb outb itest_a itest_b iref vbuf vddl vss pvdd_a pvss_a pvdd_b pvss_b
+       hiz_l test_l pommel_bridge_open
.include reg_cosim.spice
.ends pommel_bridge
