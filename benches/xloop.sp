* xloop: the cross-current loop at zero load current (Lish, Appendix), opened between xsense's
* output into node K (xks) and buf_hi's node-K input (xkb), by current injection (Middlebrook): an
* ammeter joins xks to xkb and a test current enters xkb. xsense's output is a current source, so the
* injection alone gives the loop gain, T = -i(return)/(i(test) + i(return)).
* Prints pm_deg (180 where |T| stays under 1 at every frequency), the loop gain t_dc at 1 kHz and
* the unity-gain frequency ugf_mhz (0 then).
.include ../spice/pommel.spice
.include supplies.inc
Vin    sin   0 {vdd/2}
Rin    sin   inp 1k
Vitst  itest 0 0.9
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi oi oi xks xkb 0 0 good pommel_open
Lcoil  out   coil 10u
Rcoil  coil  vmid 10
Vret   xks   xkb 0
Iinj   0     xkb dc 0 ac 1
* starting guesses: the driver's nodes at tt at rest (generated, `make nodeset`)
.param vout0={vdd/2}
.include nodeset_open.inc
.control
save i(vret)
ac dec 20 1k 200meg
let tl = -i(vret)/(1 + i(vret))
let tdb = db(tl)
let tph = cph(tl)*180/pi
let tmag = mag(tl)
meas ac t_dc find tmag at=1k
meas ac tmax max tdb
* no crossover (|T| < 1 at every frequency, T ~1 hot with bcs passives): no ringing possible, 180
if tmax < 0
  let pm_deg = 180
  let ugf_mhz = 0
else
  meas ac ugf when tdb=0
  meas ac phu find tph at=ugf
  let pm_deg = 180 - abs(phu)
  let ugf_mhz = ugf/1e6
end
print pm_deg ugf_mhz
.endc
