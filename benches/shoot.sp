* shoot: shoot-through. Follower, +-0.4 V square at 20 kHz with 50 ns edges around mid-rail (about
* +-40 mA in the coil), one period to settle and one measured. Prints ipk_small_ma, the peak of the
* smaller power-device current, and the slew of the core's output r and of mhi's gate (design
* review R14: the core must slew at most a third as fast as the gates).
.include ../spice/pommel.spice
.include supplies.inc
.include regidle.inc
.include nodeset.inc
.param vout0={vdd/2-0.4}
Vin    sin   0 pulse({vdd/2-0.4} {vdd/2+0.4} 0 50n 50n 24.95u 50u)
Rin    sin   inp 1k
Xdut   inp out out itest iref csn sclk sdi rst_n vdd vbuf vddl 0 pvdd pvss pommel
Vitst  itest 0 0.9
Lcoil  out   coil 10u
Rcoil  coil  vmid 10
.control
save i(lcoil) i(vapd) i(vaps) v(xdut.xo.r) v(xdut.xo.gh)
tran 5n 100u 0 10n
let ihi = i(vapd)*1000
let ilo = i(vaps)*1000
let ismall = (ihi + ilo - abs(ihi - ilo))/2
meas tran ipk_small_ma max ismall from=50u to=100u
meas tran icoil_max_a max i(lcoil) from=50u to=100u
let sr = abs(deriv(v(xdut.xo.r)))/1e6
let sg = abs(deriv(v(xdut.xo.gh)))/1e6
meas tran core_slew_vus max sr from=50u to=100u
meas tran gate_slew_vus max sg from=50u to=100u
let icoil_pk_ma = icoil_max_a*1000
print icoil_pk_ma
.endc
