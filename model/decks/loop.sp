* loop: the outer loop's gain and the follower's noise, core_amp, buf_hi, out_core
*-------------------------------------------------------------------------------
* loop.sp  follower driving the coil, voltage injection at inn
*-------------------------------------------------------------------------------
* The loop is broken by a 0 V source from out to inn that carries the test
* signal (inn is a gate). v(r) over the error gives core_amp's gain, v(out)
* over v(r) the stage's, each with its real load. The noise run has inp as its
* input, driven with no source resistance, and the test source at 0, so the
* follower is closed.
.include header.spice
.include cells.spice

*---- supplies and bias --------------------------------------------------------
* Each block's 10 uA comes from an ideal sink here, as in a block testbench;
* the driver's own benches take it from the bias block.
Vdd    vdd   0 {vdd}
Vbuf   vbuf  0 {vbuf}
Vapd   vdd   pvdd 0
Vaps   pvss  0 0
Iibc   ibc   0 10u
Iibh   ibh   0 10u
Iibl   ibl   0 10u

*---- driver -------------------------------------------------------------------
Vin    inp   0 dc {vdd/2} ac 0
Xcore  inp inn r ibc 0 vbuf 0 core_amp
Xhi    r out rep gh xk ibh 0 vbuf 0 buf_hi
Xoc    out out r rep gh isns ibl 0 vdd vbuf 0 pvdd pvss out_core
Eisns  isns  0 out 0 1                      ; xsense's cascode: sense drain at V(out)
Cr     r     0 100f                         ; the top's wire estimates
Cgh    gh    0 50f
Vinj   inn   out dc 0 ac 1

*---- coil ---------------------------------------------------------------------
Lcoil  out   coil 10u
Rcoil  coil  vmid 10
Vmid   vmid  0 {vdd/2}

.option method=gear reltol=1e-4 sparse
.control
op
let vos_mv = (v(out) - v(inp))*1000
echo "vos_sys_mv = $&vos_mv"
ac dec 20 100 100meg
wrdata loop_ac.txt v(r) v(out) v(inn)

*---- output noise -------------------------------------------------------------
alter vinj ac=0
alter vin ac=1
noise v(out) vin dec 20 100 10meg
wrdata loop_noise.txt noise1.onoise_spectrum
.endc
.end
