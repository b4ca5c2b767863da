* spread: the blocks' mismatch at rest, one sample a run
*-------------------------------------------------------------------------------
* spread.sp  open-loop Iq, sense ratio, K's offset and core_amp's offset
*-------------------------------------------------------------------------------
* Three separate fixtures share the supplies. The stage has r held at
* mid-rail and out left free with no load, so both devices carry the same
* current. xsense gets exactly Ix on isns, so any current into K is its own
* offset. core_amp is a follower on its own output.
.include header.spice
.include cells.spice
.include levels.inc

*---- supplies and bias --------------------------------------------------------
* Each block's 10 uA comes from an ideal sink here, as in a block testbench;
* the driver's own benches take it from the bias block.
Vdd    vdd   0 {vdd}
Vbuf   vbuf  0 {vbuf}
Vapd   vdd   pvdd 0
Vaps   pvss  0 0
Iibh   ibh   0 10u
Iibl   ibl   0 10u
Iibx   ibx   0 10u
Iibc   ibc   0 10u

*---- stage --------------------------------------------------------------------
Xhi    r out rep gh xk ibh 0 vbuf 0 buf_hi
Xoc    out out r rep gh isns ibl 0 vdd vbuf 0 pvdd pvss out_core
Eisns  snsh  0 out 0 1                      ; xsense's cascode: sense drain at V(out)
Vsns   snsh  isns 0
Vr     r     0 {vdd/2}
Ik     0     xk 0

*---- cross-current sense ------------------------------------------------------
Xxs    xisns xout xk2 xitest 0 ibx 0 vbuf vbuf 0 xsense
Ixs    xisns 0 22.5u
Vxout  xout  0 {vdd/2}
Vxk    xk2   0 {vk}
Vxtst  xitest 0 0.9

*---- core_amp -----------------------------------------------------------------
Vin    inp   0 {vdd/2}
Xcore  inp rc rc ibc 0 vbuf 0 core_amp

.option method=gear reltol=1e-4
.control
op
let iq_ma = i(vapd)*1000
let ksense = i(vsns)/i(vapd)
let ik_ua = i(vxk)*1e6
let vos_mv = (v(rc) - v(inp))*1000
echo "iq_ma = $&iq_ma"
echo "ksense = $&ksense"
echo "ik_ua = $&ik_ua"
echo "vos_mv = $&vos_mv"
.endc
.end
