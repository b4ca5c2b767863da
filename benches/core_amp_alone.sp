* core_amp_alone: unity-gain frequency of core_amp into the buffers' input load
*-------------------------------------------------------------------------------
* core_amp_alone.sp  core_amp open loop at AC, closed at DC
*-------------------------------------------------------------------------------
.param vdd=1.8 vbuf=3.3

*---- supplies and bias --------------------------------------------------------
Vbuf   vbuf  0 {vbuf}
Iib    ib    0 10u                         ; the bias block sinks 10 uA
Vhiz   hiz   0 0

*---- inputs -------------------------------------------------------------------
Vcm    cm    0 {vdd/2}
Rinp   cm    inp 1k
Rfb    r     inn 1Meg                      ; closes the loop at DC only; 1G let hot leakage move r
Cfb    inn   ac  1                         ; opens it above a fraction of a uHz
Vac    ac    0 dc 0 ac 1

*---- core ---------------------------------------------------------------------
Xdut   inp inn r ib hiz vbuf 0 core_amp

*---- load on r ----------------------------------------------------------------
* Both buffers' input gates (hv PMOS 20u/1u, about 71 fF each with the source held) and the
* route of pommel.spice's XCw1 (100 fF) come to 0.24 pF; 0.3 pF leaves room for the drawn route.
Cr     r     0 0.3p
Irep   vbuf  r 20u                         ; mhir's replica current, from buf_hi's I1

.option method=gear reltol=1e-4
.control
set num_threads=1
save r inn
op
echo "r_v = $&v(r)"
ac dec 40 1 1g
let gain = db(v(r)/v(inn))
let phase = 180 / pi * cph(v(r)/v(inn))
meas ac ugf when gain=0
meas ac ph_ugf find phase at=ugf
let ugf_mhz = ugf / 1e6
let a0 = gain[0]
* r/inn is inverting, so its phase at the crossing is the follower's phase margin
let pm = ph_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "a0_db = $&a0"
echo "pm_deg = $&pm"
.endc
.end
