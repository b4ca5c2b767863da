* iq_open: quiescent current with the cross-current loop held
*-------------------------------------------------------------------------------
* iq_open.sp  open-loop quiescent current, injection at K held at zero
*-------------------------------------------------------------------------------
* Node K gets no injection, the design's nominal state, so Iq is what the
* replicas alone set; xsense's output goes to a fixed level and its current is
* the correction the closed loop would apply (limited to the loop's authority).
* The coil's far end is servoed to out's DC as in iq.
* The driver powers up (all three rails from 0 in 10 us) and Iq is read over
* 35-40 us: with K held, Newton and the operating point's transient fallback
* stopped at random on a few mismatch samples (doc/failures.md), and a power-up
* starts from a state with all nodes at 0 V, which Newton always solves.
* demand_ua is read at 35-40 us, before xsense's output filter has settled
* (0.63 uA there, 0.36 uA at 75-80 us at tt); Iq does not move with it.
.param t_buf=100n t_dd=100n t_ddl=100n d_buf=1 d_dd=1 d_ddl=1 k_buf=1 k_dd=1 k_ddl=1
.include ../spice/pommel.spice
.include supplies_ramp.inc
Ein    sin   0 sdd 0 0.5
Rin    sin   inp 1k
Vitst  itest 0 0.9
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi oi oi xks xkb 0 0 pommel_open
* K's level follows vbuf up to 1.5 V
Exks   exks  0 sbuf 0 {1.5/vbuf}
Vxks   exks  xks 0
Lcoil  out   coil 10u
Rcoil  coil  far 10
Esrv   far   0 outlp 0 1
Rlp    out   outlp 10k
Clp    outlp 0 100p
.option method=gear reltol=1e-4
.control
save i(vapd) i(vxks) i(lcoil)
tran 20n 40u 0 50n
meas tran iq_a avg i(vapd) from=35u to=40u
meas tran ik_a avg i(vxks) from=35u to=40u
meas tran icoil_a avg i(lcoil) from=35u to=40u
let iq_ma = iq_a*1000
let demand_ua = -ik_a*1e6
let icoil_ua = icoil_a*1e6
print iq_ma demand_ua icoil_ua
.endc
