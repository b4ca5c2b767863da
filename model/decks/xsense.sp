* xsense: the cross-current loop's law, sense current to node K
*-------------------------------------------------------------------------------
* xsense.sp  current into node K against a steady sense current
*-------------------------------------------------------------------------------
* msns is replaced by a current sink on isns, and node K by a source at its
* resting level. At DC the cycle average passes the clipped sense current.
.include header.spice
.include cells.spice
.include levels.inc

*---- supplies, bias and levels ------------------------------------------------
Vbuf   vbuf  0 {vbuf}
Iib    ib    0 10u
Vout   out   0 {vdd/2}
Vk     xk    0 {vk}
Vhold  hold  0 0
Vgood  good  0 {vbuf}
Vtest  test  0 0
Vitst  itest 0 0.9
Isns   isns  0 0

Xxs    isns out xk itest test ib hold good vbuf 0 xsense

.option method=gear reltol=1e-4
.control
dc isns 0 60u 0.25u
wrdata xsense_sweep.txt i(vk) v(xxs.v1)
.endc
.end
