* hizlong: quiescent current after a long hiz
*-------------------------------------------------------------------------------
* hizlong.sp  Iq before hiz and 40-60 us after an exit from dur_ms of hiz
*-------------------------------------------------------------------------------
* Through hiz xsense holds its cycle average on Cf, and the hold switch's
* junctions let it droop. hiz_l is driven as the register's output cell drives
* it (vddl levels, 5 ns edges, through 1 kOhm), since a register frame at a
* time set by a parameter would need a frame file for every length. The coil's
* far end is servoed to out's DC as in iq.
.param dur_ms=5
.include ../spice/pommel.spice
.include supplies.inc
* starting guesses: the driver's nodes at tt (generated, `make nodeset`)
.param vout0={vdd/2}
.include nodeset_open.inc
.param hiz_ms={dur_ms}
.param t_exit={10u + hiz_ms*1m}
Vin    sin   0 {vdd/2}
Rin    sin   inp 1k
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi oi oi xk xk hiz_l 0 good pommel_open
Vhz    shz   0 pwl(0 0 10u 0 10.005u {vddl} {t_exit} {vddl} {t_exit + 5n} 0)
Rhz    shz   hiz_l 1k
Vitst  itest 0 0.9
Lcoil  out   coil 10u
Rcoil  coil  far 10
Esrv   far   0 outlp 0 1
Rlp    out   outlp 10k
Clp    outlp 0 100p
* the exit time, for the control block
Vtx    tx    0 {t_exit}
.option method=gear reltol=1e-4
* the run's length follows dur_ms, so it is a dot card; the window is read back from v(tx)
.tran 20n {t_exit + 60u} 0 200n
.control
save i(vapd) v(tx)
run
let t_a = v(tx)[0] + 40u
let t_b = v(tx)[0] + 60u
set t_from = $&t_a
set t_to = $&t_b
meas tran iq0_a avg i(vapd) from=5u to=9u
meas tran iq_a avg i(vapd) from=$t_from to=$t_to
let iq0_ma = iq0_a*1000
let iq_ma = iq_a*1000
print iq0_ma iq_ma
.endc
