* offset: input offset of the whole driver, untrimmed
*-------------------------------------------------------------------------------
* offset.sp  input offset at the operating point, follower
*-------------------------------------------------------------------------------
* Follower, coil to vmid = V(inp), so at zero offset no current flows. Prints
* vos_mv = V(out) - V(inp) at the operating point, which the transient fallback
* reaches after 60 us (signoff/pommel.toml); at tt it matches a 5 us average of
* a following transient to 0.03 uV.
.include ../spice/pommel.spice
.include supplies.inc
.include nodeset_open.inc
.param vout0={vdd/2}
Rin    vmid  inp 1k
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi oi oi xk xk 0 0 good pommel_open
* the register idles here, so its outputs hiz_l and test_l are tied low: its event-driven
* co-simulation doubles every operating point
Vitst  itest 0 0.9
Lcoil  out   coil 10u
Rcoil  coil  vmid 10
.option method=gear reltol=1e-4
.control
save v(out) v(inp)
op
let vos_mv = (v(out) - v(inp))*1000
print vos_mv
.endc
