* nodes: the driver's node voltages at three loads, for the benches' starting guesses
*-------------------------------------------------------------------------------
* nodes.sp  operating points at -40, 0 and +40 mA, every node written out
*-------------------------------------------------------------------------------
* Follower driving the coil to mid-rail at a DC load of 40 mA times load (the
* rows run -1, 0 and 1; out = vdd/2 + 0.4 V * load, as stab and shoot set it).
* Writes every node voltage of the operating point to nodes.raw in the run
* folder (an ASCII raw file, all 16 digits: the loops' gain makes a guess of 6
* digits inconsistent enough to stop Newton); tools/nodeset.py turns the three
* into the benches' nodeset files. Prints icoil_ma as a check of the load.
.param load=0
.include ../spice/pommel.spice
.include supplies.inc
.include regidle.inc
.include nodeset_open.inc
.param vout0={vdd/2 + 0.4*load}
Vin    sin   0 {vdd/2 + 0.4*load}
Rin    sin   inp 1k
Xdut   inp out out itest iref vdd vbuf vddl 0 pvdd pvss oi oi oi xk xk hiz_l test_l good pommel_open
.include ../spice/reg_cosim.spice
Vitst  itest 0 0.9
Lcoil  out   coil 10u
Rcoil  coil  vmid 10
.option method=gear reltol=1e-4
.control
op
set filetype=ascii
write nodes.raw
let icoil_ma = i(lcoil)*1000
print icoil_ma
.endc
