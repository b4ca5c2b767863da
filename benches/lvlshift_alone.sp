* lvlshift_alone: output levels and delay of lvlshift alone
*-------------------------------------------------------------------------------
* lvlshift_alone.sp  levels and propagation of one register bit
*-------------------------------------------------------------------------------
.param vdd=1.8 vbuf=3.3 vddl=1.2

*---- supplies -----------------------------------------------------------------
Vbuf   vbuf  0 {vbuf}
Vddl   vddl  0 {vddl}

*---- input: a 1.2 V logic edge of 300 ps through 1 kOhm ------------------------
* in rises at 5 ns (sets the latch), falls at 25 ns, rises at 55 ns and falls at 75 ns
Vdrv   drv   0 PULSE(0 {vddl} 5n 300p 300p 20n 50n)
Rin    drv   in 1k

*---- shifter, each output loaded with 0.2 pF ------------------------------------
Xdut   in out outb vddl vbuf 0 lvlshift
Cout   out   0 0.2p
Coutb  outb  0 0.2p

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 5p 100n
let half_in = v(vddl)[0] / 2
let half_out = v(vbuf)[0] / 2
meas tran t_rise TRIG v(in) VAL=$&half_in RISE=1 TD=50n TARG v(out) VAL=$&half_out RISE=1 TD=50n
meas tran t_fall TRIG v(in) VAL=$&half_in FALL=1 TD=70n TARG v(out) VAL=$&half_out FALL=1 TD=70n
meas tran out_hi FIND v(out) AT=74n
meas tran outb_lo FIND v(outb) AT=74n
meas tran out_lo FIND v(out) AT=99n
meas tran outb_hi FIND v(outb) AT=99n
let rail = v(vbuf)[0]
let err = abs(rail - out_hi)
foreach level $&outb_lo $&out_lo
  if abs($level) > err
    let err = abs($level)
  end
end
if abs(rail - outb_hi) > err
  let err = abs(rail - outb_hi)
end
let level_err_mv = err * 1000
let delay_ns = t_rise * 1e9
if t_fall > t_rise
  let delay_ns = t_fall * 1e9
end
let rise_ns = t_rise * 1e9
let fall_ns = t_fall * 1e9
echo "level_err_mv = $&level_err_mv"
echo "delay_ns = $&delay_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
.endc
.end
