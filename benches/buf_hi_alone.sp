* buf_hi_alone: gain of buf_hi alone, (gh - rep)/(r - out) at rest
*-------------------------------------------------------------------------------
* buf_hi_alone.sp  buf_hi's gain with its replica and gate load
*-------------------------------------------------------------------------------
.param vdd=1.8 vbuf=3.3

*---- supplies -----------------------------------------------------------------
Vbuf   vbuf  0 {vbuf}

*---- r and out about vdd/2, stepped apart by vd --------------------------------
* r through core_amp's output resistance, out through the coil's 10 Ohm
Vmid   mid   0 {vdd/2}
Vd     d     0 0
Er     rs    mid d 0 0.5
Eo     os    mid d 0 -0.5
Rr     rs    r   1k
Ro     os    out 10

*---- buffer with its replica and mhi's gate -----------------------------------
Xdut   r out rep gh xk ib hiz vbuf 0 buf_hi
XMhir  rep   rep  r  r  sg13_hv_nmos w=90u l=0.45u ng=9   ; out_core's mhir, body on its source
Cgh    gh    out  3p                                        ; mhi's gate
Iib    ib    0    10u                                       ; the bias block sinks 10 uA
Vhiz   hiz   0    0

.option method=gear reltol=1e-4
.control
set num_threads=1
dc vd -0.02 0.02 0.02
let drive = v(gh) - v(rep)
let sense = v(r) - v(out)
let av = (drive[2] - drive[0]) / (sense[2] - sense[0])
let ghrest = v(gh)[1]
let represt = v(rep)[1]
echo "av = $&av"
echo "gh_v = $&ghrest"
echo "rep_v = $&represt"
.endc
.end
