* stab_local: the two buffers' local loops (design review R15), each opened at its buffer's sense of
* out with every other loop closed (the register's outputs held low, in its reset state), at a DC load current iout_ma (the rows run -40, 0 and +40 mA).
* Voltage injection (Middlebrook) in each sense line: a 0 V source from oi to the sense input, whose
* AC amplitude is 1 in one AC run and 0 in the other. Each sense input is a gate, so T = -v(oi)/v(fb).
* Prints pm_hi_deg (buf_hi and mhi) and pm_lo_deg (buf_lo and mlo):
* 180 where the loop gain stays under 1 at every frequency (no crossover: no ringing possible).
.param iout_ma=0
.include ../spice/pommel.spice
.include supplies.inc
Vin    sin   0 {vdd/2 + iout_ma*0.01}
Rin    sin   inp 1k
Vitst  itest 0 0.9
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi fbh fbl xk xk 0 0 pommel_open
Lcoil  out   coil 10u
Rcoil  coil  vmid 10
Vinh   fbh   oi dc 0 ac 1
Vinl   fbl   oi dc 0 ac 0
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
  meas ac ugf_hi when thdb=0
  meas ac ph_hi find thph at=ugf_hi
  let pm_hi_deg = 180 - abs(ph_hi)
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
  meas ac ugf_lo when tldb=0
  meas ac ph_lo find tlph at=ugf_lo
  let pm_lo_deg = 180 - abs(ph_lo)
end
print pm_lo_deg
.endc
