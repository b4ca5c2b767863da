*-------------------------------------------------------------------------------
* buf_lo.spice  lower floating buffer, drives mlo's gate
*-------------------------------------------------------------------------------
* gl = V(repl) + Av*(out - r), after Lish, "A Class A/B Floating Buffer BiCMOS Power Op-Amp",
* Section II (bottom buffer, summer to ground). repl is the gate of the replica mlor (out_core,
* mlo/50), fed I1 = 9 uA here, so mlo carries 0.45 mA with r = out. The transconductor is a
* degenerated hv PMOS pair whose mirrors drive gl itself (node K), loaded by the summer to repl.
* The Miller capacitor from gl to out is in out_core.
* The pair sees r and out near vss while mlo sinks 40 mA (r at 0.01 V, out at 0.2-0.3 V), so its
* loads are wide and low in Vgs: with narrow loads the r side ran in triode and the gain there fell
* from 12 to 3.5-5.6.
* hiz (vbuf logic, high = hold): mirrors off, summer open, gl ramped to vss through 1.4 MOhm.
* ib: the bias block sinks 10 uA from this pin. Supply vbuf, about 0.15 mA at rest.
.subckt buf_lo r out gl repl ib hiz vbuf vss

*---- bias ---------------------------------------------------------------------
XMp0  ib   ib   vbuf vbuf sg13_hv_pmos w=10u l=2u ng=1      ; 10 uA reference, Vov ~0.25 V
XMhs  ib   hizb vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1     ; in hiz: ties the bias gate to vbuf, all mirrors off
XMpt  tail ib   vbuf vbuf sg13_hv_pmos w=50u l=2u ng=5      ; tail 50 uA (5x): output current up to +-100 uA
XMpi  repl ib   vbuf vbuf sg13_hv_pmos w=9u l=2u ng=1       ; I1 = 9 uA into the replica mlor

*---- input pair ---------------------------------------------------------------
* Gm ~120 uS with the 2x mirrors. The summer is rppd like the degeneration, so that Av holds at
* 10-14 over corners and temperature: an rhigh summer gave 8.5 to 20, too little at ss, res bcs,
* 125 C for the sink headroom and too much at ss_cold for the crossings.
XMa   da   out  sa   sa   sg13_hv_pmos w=20u l=1u ng=2      ; out: its side sinks at gl, Vov ~0.25 V at 25 uA
XMb   db   r    sb   sb   sg13_hv_pmos w=20u l=1u ng=2      ; r: its side sources at gl
XRsa  tail sa   vss rppd w=1u l=31u b=0                     ; 31 sq x 260 Ohm = 8.1 kOhm degeneration
XRsb  tail sb   vss rppd w=1u l=31u b=0                     ; matched to XRsa

*---- mirrors ------------------------------------------------------------------
* side a (out) sinks 2x at gl, side b (r) sources 2x at gl through the PMOS mirror. L = 2 um keeps
* the diode node's pole near 50 MHz: at L = 4 um (4x the gate area) it sat near 13 MHz and the
* lower loop rang at 13 MHz over the sink half at ff_cold.
XMna  da   da   vss  vss  sg13_hv_nmos w=40u l=2u ng=8      ; diode, Vgs ~0.7 V: keeps 0.2 V across XMb with r at 0.01 V
XMnb  db   db   vss  vss  sg13_hv_nmos w=40u l=2u ng=8      ; diode of side b, matched to XMna
XMno  gl   da   vss  vss  sg13_hv_nmos w=80u l=2u ng=16     ; 2x sink from gl (pulls mlo off when r > out)
XMnb2 pc   db   vss  vss  sg13_hv_nmos w=40u l=2u ng=8      ; 1x copy of side b
XMnbc pd   vcn  pc   vss  sg13_hv_nmos w=3u l=2u ng=1       ; cascode, Vgs ~1.4 V: holds pc at db's level (else +0.8%, 70 mV at gl)
XMpb2 vcn  ib   vbuf vbuf sg13_hv_pmos w=10u l=2u ng=1      ; 10 uA into the cascode bias stack
XMcb1 vcn  vcn  cb1  vss  sg13_hv_nmos w=6u l=3u ng=1       ; two diodes: vcn ~2.1 V, also the clamp's reference
XMcb2 cb1  cb1  vss  vss  sg13_hv_nmos w=6u l=3u ng=1       ; lower diode of the stack
XMpd  pd   pd   vbuf vbuf sg13_hv_pmos w=40u l=4u ng=4      ; PMOS diode of side b
XMpo  gl   pd   vbuf vbuf sg13_hv_pmos w=80u l=4u ng=8      ; 2x source into gl, reaches vbuf - 0.2 V
XMphs pd   hizb vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1     ; in hiz: output source off

*---- gate clamp ---------------------------------------------------------------
* Holds mlo's Vgs under the kit's 3.0 V card limit (design review R4): above vcn + Vsg the clamp
* takes XMnbc's current, so XMpo stops sourcing. Its drain goes to pc, not vss, so that it can
* not discharge gl in hiz, when vcn collapses.
XMcl  pc   vcn  gl   gl   sg13_hv_pmos w=100u l=0.4u ng=10  ; wide, weak inversion: gl stops at 2.3-2.7 V (3.0 V at ss, -40 C)

*---- summer -------------------------------------------------------------------
XRsum gl   sm   vss rppd w=1u l=420u b=0                    ; 420 sq x 260 Ohm = 109 kOhm: Av = Gm*Rsum ~ 13
XMsn  sm   hizb repl vss  sg13_hv_nmos w=10u l=0.45u ng=2   ; summer switch, on but in hiz (~1 kOhm)
XMsp  sm   hiz  repl vbuf sg13_hv_pmos w=20u l=0.4u ng=4    ; its PMOS half, for gates above vbuf - 1 V

*---- hiz ----------------------------------------------------------------------
* The summer opens and gl discharges through a resistor, so the gate ramps down over microseconds
* and the coil current decays through the power device (design review R3).
XMhd  hz1  hiz  vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1    ; switch for the ramp resistor, small: it carries a few uA
XMhda da   hiz  vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1    ; empties da, else XMno pours da's gate charge (~1 pC) out of gl
XRhd  gl   hz1  vss  rhigh w=0.5u l=515u b=0                ; 1.4 MOhm: with mlo's gate and Cc ~0.8 pF, tau ~1 us
XMi1  hizb hiz  vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1     ; small inverter for the switches' gates
XMi2  hizb hiz  vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1    ; its pull-down
.ends buf_lo
