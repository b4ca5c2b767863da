* xsense_alone: sense current at which node K's injection crosses zero, xsense alone
*-------------------------------------------------------------------------------
* xsense_alone.sp  sense current swept, node K held by its ammeter
*-------------------------------------------------------------------------------
.param vdd=1.8 vbuf=3.3

*---- supplies -----------------------------------------------------------------
Vbuf   vbuf  0 {vbuf}

*---- block --------------------------------------------------------------------
Xdut   isns out xk itest test ib hold good vbuf 0 xsense

*---- the driver round it ------------------------------------------------------
Vout   outd  0 {vdd/2}
Rout   outd  out 4                         ; out driven through about mlo's on-resistance
Isns   isns  0 22.5u                       ; msns pulls the sense current out of isns
Vxk    xk    0 1.5                         ; node K held near rest, the ammeter of its injection
Iib    ib    0 10u                         ; the bias block sinks 10 uA
Vitst  itest 0 0.9                         ; the test pin's load, as in testpin

*---- logic from the bias block and the level shifter --------------------------
* hold low and good high, so the average tracks, and test low
Vhold  holdd 0 0
Rhold  holdd hold 10k
Vgood  goodd 0 {vbuf}
Rgood  goodd good 10k
Vtest  testd 0 0
Rtest  testd test 10k

.option method=gear reltol=1e-4
.control
set num_threads=1
dc Isns 9.75u 35.25u 0.25u
meas dc izero when i(vxk)=0
meas dc ik_lo find i(vxk) at=10u
meas dc ik_hi find i(vxk) at=35u
let izero_ua = izero*1e6
let ik_lo_ua = ik_lo*1e6
let ik_hi_ua = ik_hi*1e6
echo "izero_ua = $&izero_ua"
echo "ik_lo_ua = $&ik_lo_ua"
echo "ik_hi_ua = $&ik_hi_ua"
.endc
.end
