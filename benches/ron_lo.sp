* ron_lo: mlo's on-resistance at 40 mA, out_core alone
*-------------------------------------------------------------------------------
* ron_lo.sp  mlo fully on, 40 mA pushed into out
*-------------------------------------------------------------------------------
.param vdd=1.8 vbuf=3.3

*---- supplies -----------------------------------------------------------------
Vdd    vdd   0 {vdd}
Vbuf   vbuf  0 {vbuf}
Vpvss  pvss  0 0

*---- core, with buf_lo's sense tied to out -------------------------------------
Xdut   out out r rep gh isns ib hiz vdd vbuf 0 vdd pvss out_core
Vr     r     0 0.05                        ; r well under out, so buf_lo drives mlo fully on
Vgh    gh    0 0                           ; mhi off
Irep   vbuf  rep 20u                       ; mhir's bias from buf_hi
Eisns  isns  0 out 0 1                     ; xsense holds the sense drain at V(out)
Iib    ib    0 10u                         ; the bias block sinks 10 uA
Vhiz   hiz   0 0
Iout   0     out 40m

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let ron = v(out)/40m
let imlo = i(vpvss)*1000
echo "ron_lo_ohm = $&ron"
echo "gl_v = $&v(xdut.gl)"
echo "pvss_ma = $&imlo"
.endc
.end
