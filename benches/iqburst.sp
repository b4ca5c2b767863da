* iqburst: quiescent current after a +-40 mA burst
*-------------------------------------------------------------------------------
* iqburst.sp  quiescent current after a burst ending in either half
*-------------------------------------------------------------------------------
* A bench current load beside the coil, whose far end is servoed to out's DC as
* in iq, so that zero load current is exact once the burst ends: 2.5 cycles of
* 40 mA at 100 kHz from 5 us to 30 us, whose last half sources (end = 1) or
* sinks (end = -1). The loop's state is then read through Iq, 60-80 us after
* the burst (design review D1).
.param end=1
.param last={end}
.include ../spice/pommel.spice
.include supplies.inc
.include nodeset_open.inc
.param vout0={vdd/2}
Vin    sin   0 {vdd/2}
Rin    sin   inp 1k
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi oi oi xk xk 0 0 good pommel_open
* the register idles here, so its outputs hiz_l and test_l are tied low: its event-driven
* co-simulation doubles every operating point
Vitst  itest 0 0.9
Lcoil  out   coil 10u
Rcoil  coil  far 10
Esrv   far   0 outlp 0 1
Rlp    out   outlp 10k
Clp    outlp 0 100p
Vaload out   ld 0
* the second sine starts 2.5 cycles later in opposite phase, so the sum stops at 30 us
Iload  ld    0 sin(0 {40m*last} 100k 5u)
Istop  ld    0 sin(0 {40m*last} 100k 30u)
.option method=gear reltol=1e-4
.control
save i(vapd) i(vaps) i(vaload)
tran 10n 110u 0 20n
meas tran iq0_a avg i(vapd) from=2u to=5u
meas tran iq_a avg i(vapd) from=90u to=110u
meas tran iload_a avg i(vaload) from=90u to=110u
meas tran ipk_a max i(vaload) from=5u to=30u
let iq0_ma = iq0_a*1000
let iq_ma = iq_a*1000
let iload_ua = iload_a*1e6
let burst_ma = ipk_a*1000
print iq0_ma iq_ma burst_ma
.endc
