* headroom: output drop at 40 mA DC, read at the IP's pins (design review R7): no coil, a 40 mA bench
* load in total. 0-20 us: inp at vdd - 0.1 V, the load sinks 40 mA from out (the driver sources);
* 20-40 us: inp at 0.1 V, the load pushes 40 mA into out (the driver sinks). The load starts at
* zero and ramps to 40 mA over the first 2 us, so that the run starts from an unloaded operating point.
* Prints src_drop_mv = V(vdd) - V(out), snk_drop_mv = V(out) - V(vss), the load measured beside each,
* the gate voltage reached (design review R13) and the largest |Vgs| of the power devices (R4).
.include ../spice/pommel.spice
.include supplies.inc
.include nodeset_open.inc
.param vout0={vdd-0.1}
Vin    sin   0 pwl(0 {vdd-0.1} 19.95u {vdd-0.1} 20u 0.1)
Rin    sin   inp 1k
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi oi oi xk xk 0 0 good pommel_open
* the register idles here, so its outputs hiz_l and test_l are tied low: its event-driven
* co-simulation doubles every operating point
Vitst  itest 0 0.9
Vaload out   ld 0
Iload  ld    0 pwl(0 0 2u 40m 19.95u 40m 20u -40m)
.option method=gear reltol=1e-4
.control
save v(out) v(vdd) i(vaload) v(xdut.gh) v(oi) v(xdut.xoc.gl)
save all
tran 10n 40u 0 20n
* every node, for the terminal voltages of every hv device (tools/stress.py)
write stress.raw
let dsrc = (v(vdd) - v(out))*1000
let dsnk = v(out)*1000
let iload = i(vaload)*1000
meas tran src_drop_mv avg dsrc from=15u to=19.9u
meas tran src_load_ma avg iload from=15u to=19.9u
meas tran snk_drop_mv avg dsnk from=35u to=39.9u
meas tran snk_load_ma avg iload from=35u to=39.9u
meas tran gh_max_v max v(xdut.gh) from=15u to=19.9u
let vgshi = v(xdut.gh) - v(oi)
meas tran vgs_hi_max_v max vgshi
meas tran vgs_lo_max_v max v(xdut.xoc.gl)
let load_ma = (src_load_ma - snk_load_ma)/2
print load_ma
.endc
