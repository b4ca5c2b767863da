* bias_alone: the bias block's four output currents at rest
*-------------------------------------------------------------------------------
* bias_alone.sp  output currents into 2.3 V, after power-up
*-------------------------------------------------------------------------------
.param vdd=1.8 vbuf=3.3

*---- supplies, ramped so that good and hold come up as in the driver ------------
Vdd    vdd   0 pwl(0 0 1u {vdd})
Vbuf   vbuf  0 pwl(0 0 1u {vbuf})
Iref   vbuf  iref pwl(0 0 1u 10u)          ; 10 uA reference from vbuf
Vhiz   hiz   0 0

*---- outputs held where the blocks' PMOS diodes sit; each source is the ammeter ---
Vcore  ib_core 0 2.3
Vhi    ib_hi   0 2.3
Vlo    ib_lo   0 2.3
Vx     ib_x    0 2.3

*---- bias ---------------------------------------------------------------------
Xdut   iref hiz ib_core ib_hi ib_lo ib_x hold holdg good vdd vbuf 0 bias

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vcore) i(vhi) i(vlo) i(vx) good hold holdg
tran 20n 20u
meas tran icore avg i(vcore) from=18u to=20u
meas tran ihi avg i(vhi) from=18u to=20u
meas tran ilo avg i(vlo) from=18u to=20u
meas tran ix avg i(vx) from=18u to=20u
meas tran good_v find v(good) at=20u
meas tran hold_v find v(hold) at=20u
meas tran holdg_v find v(holdg) at=20u
* the sources take the sinks' current, so it enters them at their negative node
let ib_core_ua = -icore * 1e6
let ib_hi_ua = -ihi * 1e6
let ib_lo_ua = -ilo * 1e6
let ib_x_ua = -ix * 1e6
let e1 = abs(ib_core_ua / 10 - 1) * 100
let e2 = abs(ib_hi_ua / 10 - 1) * 100
let e3 = abs(ib_lo_ua / 10 - 1) * 100
let e4 = abs(ib_x_ua / 10 - 1) * 100
let ib_err = e1
if e2 > ib_err
  let ib_err = e2
end
if e3 > ib_err
  let ib_err = e3
end
if e4 > ib_err
  let ib_err = e4
end
echo "ib_core_ua = $&ib_core_ua"
echo "ib_hi_ua = $&ib_hi_ua"
echo "ib_lo_ua = $&ib_lo_ua"
echo "ib_x_ua = $&ib_x_ua"
echo "ib_err_pct = $&ib_err"
echo "good_v = $&good_v"
echo "hold_v = $&hold_v"
echo "holdg_v = $&holdg_v"
.endc
.end
