* stab_local: the two buffers' local loops (design review R15), each opened at its buffer's sense of
* out with every other loop closed (the register's outputs held low, in its reset state), at a DC load current iout_ma (the rows run -40, 0 and +40 mA).
* Voltage injection (Middlebrook) in each sense line: a 0 V source from oi to the sense input, whose
* AC amplitude is 1 in one AC run and 0 in the other. Each sense input is a gate, so T = -v(oi)/v(fb).
* Prints pm_hi_deg (buf_hi and mhi) and pm_lo_deg (buf_lo and mlo):
* 180 where the loop gain stays under 1 at every frequency (no crossover: no ringing possible).
* The margin is read where the gain last falls through 1: below the outer loop's bandwidth the
* outer loop holds out, so the gain rises through 1 first, where the phase says nothing of ringing.
* The phase is continuous and may pass 180 deg there: it is taken back into -180..180 deg.
* A transient then steps each injection by 5 mV (buf_hi's at 0.3 us, buf_lo's at 1.3 us) and
* writes v(oi) for tools/overshoot.py, which prints overshoot_hi_pct and overshoot_lo_pct.
.param iout_ma=0
.include ../spice/pommel.spice
.include supplies.inc
Vin    sin   0 {vdd/2 + iout_ma*0.01}
Rin    sin   inp 1k
Vitst  itest 0 0.9
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi fbh fbl xk xk 0 0 good pommel_open
Lcoil  out   coil 10u
Rcoil  coil  vmid 10
Vinh   fbh   oi dc 0 ac 1 pwl(0 0 0.3u 0 0.301u 5m)
Vinl   fbl   oi dc 0 ac 0 pwl(0 0 1.3u 0 1.301u 5m)
* starting guesses: the driver's nodes at tt at this load (generated, `make nodeset`)
.param vout0={vdd/2 + iout_ma*0.01}
.include nodeset_open.inc
.control
save v(oi) v(fbh) v(fbl)
ac dec 20 1k 500meg
let th = -v(oi)/v(fbh)
let thdb = db(th)
let thph = cph(th)*180/pi
meas ac thmax max thdb
if thmax < 0
  let pm_hi_deg = 180
else
  meas ac ugf_hi when thdb=0 fall=last
  meas ac ph_hi find thph at=ugf_hi
  let pm_hi_deg = 180 - abs(ph_hi - 360*floor((ph_hi + 180)/360))
end
print pm_hi_deg
* reset: the second operating point is the same computation as the first, not one started from
* the first analysis's state
reset
alter vinh acmag = 0
alter vinl acmag = 1
ac dec 20 1k 500meg
let tl = -v(oi)/v(fbl)
let tldb = db(tl)
let tlph = cph(tl)*180/pi
meas ac tlmax max tldb
if tlmax < 0
  let pm_lo_deg = 180
else
  meas ac ugf_lo when tldb=0 fall=last
  meas ac ph_lo find tlph at=ugf_lo
  let pm_lo_deg = 180 - abs(ph_lo - 360*floor((ph_lo + 180)/360))
end
print pm_lo_deg

*---- small steps --------------------------------------------------------------
reset
tran 0.5n 2.3u 0 1n
wrdata step.txt v(oi)
.endc
