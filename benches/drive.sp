* drive: the main function. Unity-gain follower, 100 kHz sine asking +-42.4 mA (0.5 V into the coil's
* 11.8 Ohm at 100 kHz), 3 cycles to settle, 2 measured.
.include ../spice/pommel.spice
.include supplies.inc
.include regidle.inc
.include nodeset.inc
.param vout0={vdd/2}
Vin    sin   0 dc {vdd/2} sin({vdd/2} 0.5 100k)
Rin    sin   inp 1k
Xdut   inp out out itest iref csn sclk sdi rst_n vdd vbuf vddl 0 pvdd pvss pommel
Vitst  itest 0 0.9
Lcoil  out   coil 10u
Rcoil  coil  vmid 10
.option method=gear reltol=1e-4
.control
save i(lcoil) i(vapd) i(vaps) v(out) v(xdut.xo.gh) v(xdut.xo.xoc.gl) v(xdut.xo.r)
tran 10n 50u 0 20n
let ihi = i(vapd)*1000
let ilo = i(vaps)*1000
let icoil = i(lcoil)*1000
let ibig = (ihi + ilo + abs(ihi - ilo))/2
let ismall = (ihi + ilo - abs(ihi - ilo))/2
meas tran ipos max icoil from=30u to=50u
meas tran ineg min icoil from=30u to=50u
let ipk_min_ma = (ipos - ineg - abs(ipos + ineg))/2
meas tran ion_min_ma min ibig from=30u to=50u
meas tran tz_up when icoil=0 rise=1 from=30u
meas tran tz_dn when icoil=0 fall=1 from=30u
meas tran ix_up_ma find ismall at=tz_up
meas tran ix_dn_ma find ismall at=tz_dn
print ipk_min_ma
wrdata drive.txt icoil ihi ilo v(out) v(xdut.xo.gh) v(xdut.xo.xoc.gl) v(xdut.xo.r)
.endc
