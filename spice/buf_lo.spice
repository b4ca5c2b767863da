* buf_lo: the lower floating buffer of pommel-drive (ground-referenced; after Lish, "A Class A/B
* Floating Buffer BiCMOS Power Op-Amp", Section II, Figs. 2-4, bottom buffer with R to ground).
* Drives mlo's gate gl = V(repl) + Av*(out - r), Av = Gm*Rsum ~ 12.
*   repl is the gate/drain of the replica mlor (in out_core, mlo/50): this block feeds it I1 = 9 uA,
*   so with r = out, mlo carries 50*I1 = 0.45 mA.
*   Gm: buf_ota (inputs out, r); its output node K is gl itself, loaded by Rsum to repl; the Miller
*   capacitor from K to mlo's drain (pole split around mlo, Lish Appendix) is in out_core.
*   hiz (vbuf logic, high = hold): all mirrors off, the summer open, gl ramped to vss through 1.4 MOhm.
* Ports: r out gl repl ib hiz vbuf vss.  ib: the bias block sinks 10 uA from this pin.
* Supply vbuf 3.0-3.6 V, about 0.14 mA at rest.
.subckt buf_lo r out gl repl ib hiz vbuf vss
Xota  out  r    gl   ib   hiz  hizb vbuf vss buf_ota         ; gl rises with out - r
XMpi  repl ib   vbuf vbuf sg13_hv_pmos w=9u l=2u ng=1       ; I1 = 9 uA into the replica mlor (mirror of buf_ota's 10 uA diode)
* summer: Rsum sets Av = Gm*Rsum ~ 12 (needed so that r >= 0.05 V still turns mlo fully on)
XRsum gl   sm   vss rhigh w=1u l=72u b=0                    ; 72 sq x 1360 Ohm ~ 100 kOhm
XMsn  sm   hizb repl vss  sg13_hv_nmos w=10u l=0.45u ng=2   ; summer switch, on but in hiz (~1 kOhm)
XMsp  sm   hiz  repl vbuf sg13_hv_pmos w=20u l=0.4u ng=4    ; its PMOS half, for gates above vbuf - 1 V
* hiz: the summer opens and gl discharges through a resistor, so the gate ramps down over
* microseconds and the coil current decays through the power device (design review R3)
XMhd  hz1  hiz  vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1    ; switch for the ramp resistor, small: it carries a few uA
XRhd  gl   hz1  vss  rhigh w=0.5u l=515u b=0                ; 1.4 MOhm: with mlo's gate and Cc ~0.8 pF, tau ~1 us
.ends buf_lo
