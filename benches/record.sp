* record: node K's state over 5 ms of 100 kHz drive
*-------------------------------------------------------------------------------
* record.sp  long record of the loop's injection at the crossings
*-------------------------------------------------------------------------------
* Quiescent for 20 us, then the drive bench's 100 kHz sine for 5 ms. Too long
* for CI: `make record` runs it and tools/record.py reduces it (design review D4).
.include ../spice/pommel.spice
.include supplies.inc
.include regidle.inc
.include nodeset.inc
.param vout0={vdd/2}
Vin    sin   0 dc {vdd/2} sin({vdd/2} 0.5 100k 20u)
Rin    sin   inp 1k
Xdut   inp out out itest iref csn sclk sdi rst_n vdd vbuf vddl 0 pvdd pvss pommel
Vitst  itest 0 0.9
Lcoil  out   coil 10u
Rcoil  coil  vmid 10
.option method=gear reltol=1e-4
.control
save i(lcoil) i(vapd) i(vaps)
+ @n.xdut.xo.xxs.xmpo.nsg13_hv_pmos[ids] @n.xdut.xo.xxs.xmnbo.nsg13_hv_nmos[ids]
tran 20n 5.02m 0 20n
let ik = (@n.xdut.xo.xxs.xmpo.nsg13_hv_pmos[ids] - @n.xdut.xo.xxs.xmnbo.nsg13_hv_nmos[ids])*1e6
let icoil = i(lcoil)*1000
let ihi = i(vapd)*1000
let ilo = i(vaps)*1000
meas tran ik_q_ua avg ik from=10u to=19u
linearize ik icoil ihi ilo
wrdata record.txt ik icoil ihi ilo
.endc
