* buf_hi: the upper floating buffer of pommel-drive (after Lish, "A Class A/B Floating Buffer BiCMOS
* Power Op-Amp", Section II, Figs. 1(c) and 4). Drives mhi's gate gh = V(rep) + Av*(r - out), Av ~ 2.4.
*   rep is the gate/drain of the floating replica mhir (in out_core, mhi/22.2, source on r): this block
*   feeds it I1 = 20 uA, so with r = out, mhi carries 22.2*I1 = 0.44 mA (feed-forward bias). I1 must
*   exceed the summer's current (V(rep) - V(gh))/Rsum while mlo sinks, or the replica starves and gh
*   runs to the rail (a dead band on the way back).
*   Gm: source-degenerated hv PMOS pair (inputs r, out) with a symmetric mirror output; the output
*   node is the high-impedance node K (= gh), compensated by mhi's own gate capacitance (~3 pF).
*   xk: the cross-current loop's current enters K here (finite transresistance Rsum ~ 20 kOhm).
*   The output source is an hv PMOS mirror, so gh reaches vbuf - 0.2 V (an NMOS follower could not).
*   hiz (vbuf logic, high = hold): all mirrors off, the summer open, gh ramped to vss through 660 kOhm.
* Ports: r out rep gh xk ib hiz vbuf vss.  ib: the bias block sinks 10 uA from this pin.
* Supply vbuf 3.0-3.6 V, about 0.15 mA at rest.
.subckt buf_hi r out rep gh xk ib hiz vbuf vss
* transconductor (buf_ota): 11.7 kOhm degeneration (Gm ~120 uS with the 2x mirrors); loads 20u/4u,
* mirror error < 1 %; cascode 10u/1u holds the 1x copy near its diode (else +4 % at 2.2 V)
Xota  r    out  gh   ib   hizb da   pc   vcn  vbuf vss buf_ota ldeg=45u wl=20u ll=4u ngl=2 wc=10u lc=1u wb=10u lb=2u
XMpi  rep  ib   vbuf vbuf sg13_hv_pmos w=20u l=2u ng=2      ; I1 = 20 uA into the replica mhir, from buf_ota's 10 uA diode
* summer: Rsum sets Av = Gm*Rsum ~ 2.4, and the cross-current loop's transresistance at K
XRsum gh   sm   vss rhigh w=1u l=14.7u b=0                  ; 14.7 sq x 1360 Ohm ~ 20 kOhm
XMsn  sm   hizb rep  vss  sg13_hv_nmos w=10u l=0.45u ng=2     ; summer switch, on but in hiz (~1 kOhm)
XMsp  sm   hiz  rep  vbuf sg13_hv_pmos w=20u l=0.4u ng=4     ; its PMOS half, for gates above vbuf - 1 V
XRxk  xk   gh   vss rppd w=1u l=4u b=0                      ; ~1 kOhm: keeps xsense's drain capacitance off K
XCgh  gh   vss  cap_cmim w=18u l=18u                        ; ~0.5 pF on mhi's gate: without it the drawn local loop kept 44 deg at ss_cold, +40 mA; 1 pF cost the outer loop 8 deg
* hiz: the summer opens and gh discharges through a resistor, so the gate ramps down over
* microseconds and the coil current decays through the power device (design review R3)
XMhd  hz1  hiz  vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1    ; switch for the ramp resistor, small: it carries a few uA
XRhd  gh   hz1  vss  rhigh w=0.5u l=242u b=0               ; 660 kOhm, mhi gate ~3 pF: tau ~2 us (330 kOhm: a vdd cut at +40 mA took out 0.59 V under vss)
XMi1  hizb hiz  vbuf vbuf sg13_hv_pmos w=8u l=0.4u ng=2     ; inverter for the switches' gates, wide: XMsn's channel kicks hizb past vbuf
XMi2  hizb hiz  vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1    ; its pull-down
.ends buf_hi
