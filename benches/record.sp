* record: node K's state over 5 ms of 100 kHz drive
*-------------------------------------------------------------------------------
* record.sp  long record of the loop's injection at the crossings
*-------------------------------------------------------------------------------
* Quiescent for 20 us, then the drive bench's 100 kHz sine for 5 ms. Too long
* for CI: `make record` runs it and tools/record.py reduces it (design review D4).
.include ../spice/pommel.spice
.include supplies.inc
.include regidle.inc
* starting guesses: the driver's nodes at tt (generated, `make nodeset`)
.include nodeset_open.inc
.param vout0={vdd/2}
Vin    sin   0 dc {vdd/2} sin({vdd/2} 0.5 100k 20u)
Rin    sin   inp 1k
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi oi oi xks xkb hiz_l test_l good pommel_open
.include ../spice/reg_cosim.spice
* node K's injection, xsense's output into buf_hi's node K
Vk     xks   xkb 0
Vitst  itest 0 0.9
Lcoil  out   coil 10u
Rcoil  coil  vmid 10
.option method=gear reltol=1e-4
.control
save i(lcoil) i(vapd) i(vaps) i(vk)
tran 20n 5.02m 0 20n
let ik = i(vk)*1e6
let icoil = i(lcoil)*1000
let ihi = i(vapd)*1000
let ilo = i(vaps)*1000
meas tran ik_q_ua avg ik from=10u to=19u
linearize ik icoil ihi ilo
wrdata record.txt ik icoil ihi ilo
.endc
