* stage: the output stage's static law, buf_hi and out_core
*-------------------------------------------------------------------------------
* stage.sp  output current against r - out, with both buffers' gates
*-------------------------------------------------------------------------------
.include header.spice
.include cells.spice

*---- supplies and bias --------------------------------------------------------
* Each block's 10 uA comes from an ideal sink here, as in a block testbench;
* the driver's own benches take it from the bias block.
Vdd    vdd   0 {vdd}
Vbuf   vbuf  0 {vbuf}
Vapd   vdd   pvdd 0
Vaps   pvss  0 0
Iibh   ibh   0 10u
Iibl   ibl   0 10u

*---- stage --------------------------------------------------------------------
Xhi    r out rep gh xk ibh 0 vbuf 0 buf_hi
Xoc    out out r rep gh isns ibl 0 vdd vbuf 0 pvdd pvss out_core
Eisns  snsh  0 out 0 1                      ; xsense's cascode: sense drain at V(out)
Vsns   snsh  isns 0
Ik     0     xk 0

*---- r - out and the output level ---------------------------------------------
* r rides on out through Vd, so the sweep's inner variable is the buffers' input.
Vo     out   0 {vdd/2}
Vd     r     out 0

.option method=gear reltol=1e-4
.control
save v(out) v(r) v(gh) v(rep) v(xoc.gl) v(xoc.repl) i(vapd) i(vo) i(vsns) i(vd)

*---- node K's transresistance at rest -----------------------------------------
op
echo "gh_rest_v = $&v(gh)"
alter ik dc=-1u
op
let gh_minus = v(gh) - v(rep)
set gh_minus = "$&gh_minus"
alter ik dc=1u
op
let gh_plus = v(gh) - v(rep)
let rk_kohm = (gh_plus - $gh_minus)/2e-6/1000
echo "rk_kohm = $&rk_kohm"
alter ik dc=0

*---- sweep --------------------------------------------------------------------
dc vd -0.25 0.35 2m vo 0.3 1.5 0.1
wrdata stage_sweep.txt v(out) v(r) v(gh) v(rep) v(xoc.gl) v(xoc.repl) i(vapd) i(vo) i(vsns) i(vd)
.endc
.end
