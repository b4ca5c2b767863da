* slew: the core's slew on r against the slew of mhi's gate
*-------------------------------------------------------------------------------
* slew.sp  core slew against upper gate slew
*-------------------------------------------------------------------------------
* Follower with the coil, at rest. At 0.5 us buf_hi's sense of out is stepped
* 1 V up for 0.1 us and then 1 V down for 0.1 us (a source in the line, as in
* stab_local), so buf_hi sinks and then sources its whole output current into
* mhi's gate. At 2 us inp steps 0.4 V up with a 50 ns edge, as in shoot, and
* the core slews r.
* Prints gate_slew_vus (the slower of gh's fall and rise through the 0.5 V below
* its quiescent level, where mhi turns off at a crossing),
* core_slew_vus (r from 40 to 80 % of its step: below 40 % r still carries the
* step that comes through the Miller capacitor) and slew_ratio, their ratio
* (design review R14: at most 1/3).
.include ../spice/pommel.spice
.include supplies.inc
.param vout0={vdd/2}
Vin    sin   0 pwl(0 {vdd/2} 2u {vdd/2} 2.05u {vdd/2+0.4})
Rin    sin   inp 1k
Vitst  itest 0 0.9
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi fbh fbl xk xk 0 0 good pommel_open
Lcoil  out   coil 10u
Rcoil  coil  vmid 10
Vinh   fbh   oi pwl(0 0 0.5u 0 0.501u 1 0.6u 1 0.601u -1 0.7u -1 0.701u 0)
Vinl   fbl   oi 0
* starting guesses: the driver's nodes at tt at rest (generated, `make nodeset`)
.include nodeset_open.inc
.control
save v(xdut.gh) v(xdut.r) v(oi)
tran 0.5n 3u 0 1n

*---- gate: fall and rise through the 0.5 V below rest ------------------------
meas tran gh0 find v(xdut.gh) at=0.49u
meas tran tf1 when v(xdut.gh)=gh0-0.05 fall=1 from=0.5u
meas tran tf2 when v(xdut.gh)=gh0-0.55 fall=1 from=0.5u
meas tran tr1 when v(xdut.gh)=gh0-0.55 rise=1 from=0.6u
meas tran tr2 when v(xdut.gh)=gh0-0.05 rise=1 from=0.6u
let fall_vus = 0.5/(tf2 - tf1)/1e6
let rise_vus = 0.5/(tr2 - tr1)/1e6
let gate_slew_vus = (fall_vus + rise_vus - abs(fall_vus - rise_vus))/2

*---- core: r from 40 to 80 % of its step -------------------------------------
meas tran r0 find v(xdut.r) at=1.99u
meas tran r1 find v(xdut.r) at=2.95u
meas tran t40 when v(xdut.r)=r0+0.4*(r1-r0) rise=1 from=2u
meas tran t80 when v(xdut.r)=r0+0.8*(r1-r0) rise=1 from=2u
let core_slew_vus = 0.4*(r1 - r0)/(t80 - t40)/1e6
let slew_ratio = core_slew_vus/gate_slew_vus
print fall_vus rise_vus gate_slew_vus core_slew_vus slew_ratio
.endc
