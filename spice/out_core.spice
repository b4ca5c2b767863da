* out_core: the drawn output core of pommel-drive. The NMOS totem pole, its two replicas, the sense
* copy of the sink device, and the lower buffer (buf_lo, its own file).
*   mhi: source follower, drain pvdd, in an isolated p-well with body on out (no body effect: sized at
*        ss_skew, out 1.68 V, gate 2.9 V, ~25 mA/mm at Vds 0.3 V from the kit's model: 2 mm).
*   mhir: floating replica of mhi, 1/22.2 (90 um), same finger and well, source on r, diode on rep.
*   mlo: common-source sink, source pvss (40 mA at Vds 0.25 V, Vgs 2.9 V, ss_hot: 108 mA/mm -> 0.6 mm).
*   mlor: replica of mlo, 1/50, diode-connected on repl, source pvss.
*   msns: sense copy of mlo, K = 1/20, drain isns held at V(out) by xsense.
*   pvdd carries mhi's drain only; pvss carries mlo, mlor and msns only (design review R9).
*   mhi and mhir sit in the kit's isolated p-well (isolbox, deep n-well on vdd), body on source. The
*   isolbox is no schematic element: signoff's extraction (Magic) can't extract it, and its diode
*   model stops ngspice's operating point here, so its junctions (p-well to deep n-well, n-well to
*   substrate) are not simulated; a small isolated device passes signoff's LVS without it.
* Ports: out fb r rep gh isns ib hiz vdd vbuf vss pvdd pvss.  ib: buf_lo's 10 uA (the bias sinks it).
*   fb is buf_lo's sense of out (a Kelvin line, tied to out at the top), so that a bench can open the
*   lower local loop (design review R15).
.subckt out_core out fb r rep gh isns ib hiz vdd vbuf vss pvdd pvss
XMhi   pvdd gh   out  out  sg13_hv_nmos w=2000u l=0.45u ng=200  ; 10 um fingers; 40 mA at 0.3 V drop, ss_skew
XMhir  rep  rep  r    r    sg13_hv_nmos w=90u l=0.45u ng=9      ; 1/22.2 of mhi at I1 = 20 uA, same 10 um finger
XMlo   out  gl   pvss vss  sg13_hv_nmos w=600u l=0.45u ng=100   ; 6 um fingers; 40 mA at 0.25 V, Vgs 2.9 V, ss_hot
XMlor  repl repl pvss vss  sg13_hv_nmos w=12u l=0.45u ng=2      ; 1/50 of mlo, same 6 um finger
XMsns  isns gl   pvss vss  sg13_hv_nmos w=30u l=0.45u ng=5      ; 1/20 of mlo (K = 1/20), same finger
Xblo   r fb gl repl ib hiz vbuf vss buf_lo
XCc    cz   out  cap_cmim w=30u l=10u                        ; ~0.45 pF Miller C, K to mlo's drain: pole split (Lish, Appendix)
XRz    gl   cz   vss rppd w=1u l=77u b=0                     ; 20 kOhm zero resistor: lead near buf_lo's 20-25 MHz crossing
.ends out_core
