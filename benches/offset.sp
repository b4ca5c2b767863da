* offset: input offset of the whole driver, untrimmed. Follower, coil to vmid = V(inp), so at zero
* offset no current flows. Prints vos_mv = V(out) - V(inp), averaged once settled.
.include ../spice/pommel.spice
.include supplies.inc
.include regidle.inc
.include nodeset.inc
.param vout0={vdd/2}
Rin    vmid  inp 1k
Xdut   inp out out itest iref csn sclk sdi rst_n vdd vbuf vddl 0 pvdd pvss pommel
Vitst  itest 0 0.9
Lcoil  out   coil 10u
Rcoil  coil  vmid 10
.option method=gear reltol=1e-4
.control
save v(out) v(inp)
tran 10n 15u 0 20n
let vd = (v(out) - v(inp))*1000
meas tran vos_mv avg vd from=10u to=15u
.endc
