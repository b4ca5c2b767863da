* stab: phase margin of the whole driver as a unity-gain follower driving the coil, at a DC load
* current iout_ma (the row runs -40, 0 and +40 mA). Voltage injection (Middlebrook) at inn: a 0 V
* source in series from out to inn carries the AC test signal. inn is a gate, so the injection alone
* gives the loop gain, T = -v(out)/v(inn). Prints pm_deg and the unity-gain frequency ugf_mhz.
.param iout_ma=0
.include ../spice/pommel.spice
.include supplies.inc
.include nodeset_open.inc
.param vout0={vdd/2 + iout_ma*0.01}
Vin    sin   0 {vdd/2 + iout_ma*0.01}
Rin    sin   inp 1k
Xdut   inp inn out itest iref vdd vbuf vddl 0 pvdd pvss oi oi oi xk xk 0 0 good pommel_open
* the register idles here, so its outputs hiz_l and test_l are tied low: its event-driven
* co-simulation doubles every operating point
Vitst  itest 0 0.9
Lcoil  out   coil 10u
Rcoil  coil  vmid 10
Vinj   inn   out dc 0 ac 1
.control
save v(out) v(inn)
ac dec 20 1k 200meg
let tl = -v(out)/v(inn)
let tdb = db(tl)
let tph = cph(tl)*180/pi
meas ac ugf when tdb=0
meas ac phu find tph at=ugf
let pm_deg = 180 - abs(phu)
let ugf_mhz = ugf/1e6
print pm_deg ugf_mhz
wrdata stab.txt tdb tph
.endc
