*-------------------------------------------------------------------------------
* buf_lo.spice  lower floating buffer, drives mlo's gate
*-------------------------------------------------------------------------------
* gl = V(repl) + Av*(out - r), after Lish, "A Class A/B Floating Buffer BiCMOS Power Op-Amp",
* Section II (bottom buffer, summer to ground). repl is the gate of the replica mlor (out_core,
* mlo/50), fed I1 = 9 uA here, so mlo carries 0.45 mA with r = out. The transconductor is a
* degenerated hv PMOS pair whose mirrors drive gl itself (node K), loaded by the summer to repl.
* The Miller capacitor from gl to out and its zero resistor are in out_core.
* The pair sees r and out near vss while mlo sinks 40 mA (r at 0.01 V, out at 0.2-0.3 V), so its
* loads are wide and low in Vgs: with narrow loads the r side ran in triode and the gain there fell
* from 12 to 3.5-5.6.
* hiz (vbuf logic, high = hold): mirrors off, summer open, gl ramped to vss through 1.4 MOhm.
* ib: the bias block sinks 10 uA from this pin. Supply vbuf, about 0.15 mA at rest.
.subckt buf_lo r out gl repl ib hiz vbuf vss

*---- transconductor ----------------------------------------------------------
* buf_ota with 8.1 kOhm degeneration. Its loads at 40u/2u (Vgs ~0.7 V) keep 0.2 V across the r
* side with r at 0.01 V, and L = 2 um keeps their node's pole near 50 MHz: at L = 4 um it sat near
* 13 MHz and the lower loop rang over the sink half at ff_cold. The cascode at 3u/2u (Vgs ~1.4 V)
* holds pc at db's level (else 70 mV at gl); the bias diodes at 6u/3u put vcn at ~2.1 V, also the
* clamp's reference.
Xota  out  r    gl   ib   hizb da   pc   vcn  vbuf vss buf_ota ldeg=31u wl=40u ll=2u ngl=8 wc=3u lc=2u wb=6u lb=3u
XMpi  repl ib   vbuf vbuf sg13_hv_pmos w=9u l=2u ng=1       ; I1 = 9 uA into the replica mlor, from buf_ota's 10 uA diode

*---- gate clamp ---------------------------------------------------------------
* Holds mlo's Vgs under the kit's 3.0 V card limit (design review R4): above vcn + Vsg the clamp
* takes XMnbc's current, so XMpo stops sourcing. Its drain goes to pc, not vss, so that it can
* not discharge gl in hiz, when vcn collapses.
XMcl  pc   vcn  gl   gl   sg13_hv_pmos w=100u l=0.4u ng=10  ; wide, weak inversion: gl stops at 2.3-2.7 V (3.0 V at ss, -40 C)

*---- summer -------------------------------------------------------------------
* rppd like the degeneration, so that Av holds at 10-14 over corners and temperature: an rhigh
* summer gave 8.5 to 20, too little at ss, res bcs, 125 C for the sink headroom and too much at
* ss_cold for the crossings.
XRsum gl   sm   vss rppd w=1u l=420u b=0                    ; 420 sq x 260 Ohm = 109 kOhm: Av = Gm*Rsum ~ 13
XMsn  sm   hizb repl vss  sg13_hv_nmos w=10u l=0.45u ng=2   ; summer switch, on but in hiz (~1 kOhm)
XMsp  sm   hiz  repl vbuf sg13_hv_pmos w=20u l=0.4u ng=4    ; its PMOS half, for gates above vbuf - 1 V

*---- hiz ----------------------------------------------------------------------
* The summer opens and gl discharges through a resistor, so the gate ramps down over microseconds
* and the coil current decays through the power device (design review R3).
XMhd  hz1  hiz  vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1    ; switch for the ramp resistor, small: it carries a few uA
XMhda da   hiz  vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1    ; empties da, else XMno pours da's gate charge (~1 pC) out of gl
XRhd  gl   hz1  vss  rhigh w=0.5u l=515u b=0                ; 1.4 MOhm: with mlo's gate and Cc ~0.8 pF, tau ~1 us
XMi1  hizb hiz  vbuf vbuf sg13_hv_pmos w=8u l=0.4u ng=2     ; inverter for the switches' gates, wide: XMsn's channel kicks hizb past vbuf
XMi2  hizb hiz  vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1    ; its pull-down
.ends buf_lo
