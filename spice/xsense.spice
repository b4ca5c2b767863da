* xsense: cross-current sense and balance of pommel-drive (after Lish, "A Class A/B Floating Buffer
* BiCMOS Power Op-Amp", Section II end and Appendix).
*   msns (in out_core, mlo/20) draws Isns = I(mlo)/20. Here a cascode Mc, regulated by a small OTA,
*   holds msns's drain (isns) at V(out), so that Isns tracks I(mlo) in saturation and in triode.
*   Isns is measured by the diode Mpd and copied as a sink at xk; a limiter in the sense path clamps
*   the sense current at ~1.4*Ix (~1.2*Ix with the test copy on; no wind-up of K during the sink
*   half: design review R10).
*   K gets half scale, Ix/2 - min(Isns, ~1.2*Ix)/2 with Ix = 22.5 uA (loop gain T ~ 4), through a
*   100 kHz low-pass on the copy's gate (the loop's dominant pole): zero when Iq = 20*Ix = 0.45 mA.
*   A 1:5 copy of Isns goes to itest when test is high: itest = I(mlo)/100.
*   hiz (vbuf logic, high = hold): the bias gate is tied to vbuf, so Ix and the sink stop and xk is held
*   by buf_hi's summer at its rest level.
* Ports: isns out xk itest test ib hiz vbuf vss.  ib: the bias block sinks 10 uA from this pin.
* Supply vbuf 3.0-3.6 V, about 0.07 mA at rest.
.subckt xsense isns out xk itest test ib hiz vbuf vss
XMp0  ib   ib   vbuf vbuf sg13_hv_pmos w=10u l=2u ng=1      ; 10 uA reference diode
XMhs  ib   hizb vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1     ; in hiz: all mirrors off
XMix  xk   ib   vbuf vbuf sg13_hv_pmos w=11.25u l=2u ng=1   ; Ix/2 = 11.25 uA into K (half scale: loop gain T ~ 4)
* Vds equaliser: PMOS-input OTA (out +, isns -) drives the NMOS cascode's gate
XMot  ot   ib   vbuf vbuf sg13_hv_pmos w=5u l=2u ng=1       ; OTA tail 5 uA
XMo1  o1   out  ot   ot   sg13_hv_pmos w=10u l=1u ng=1      ; + input
XMo2  cg   isns ot   ot   sg13_hv_pmos w=10u l=1u ng=1      ; - input; output cg rises when out > isns
XMo3  o1   o1   vss  vss  sg13_hv_nmos w=4u l=2u ng=1       ; mirror load, 2.5 uA, Vov ~0.3 V
XMo4  cg   o1   vss  vss  sg13_hv_nmos w=4u l=2u ng=1       ; matched to XMo3
XCcg  cg   vss  cap_cmim w=12u l=12u                        ; ~0.2 pF: dominant pole of the equaliser
XMc   pdn  cg   isns isns sg13_hv_nmos w=100u l=0.45u ng=10 ; cascode in an isolated p-well (no body effect), wide: low Vgs, as the OTA's output stops near 1.8 V
* Isns measurement, clamp and copies. Mpd and its copies share the source node s, fed through the
* limiter Mlim (35 uA): below the clamp the copies are exact; above it, s falls, msns goes into triode
* and the sense current itself stops at 35 uA/1.1 = ~1.4*Ix, however hard mlo sinks (review R10).
XMlim s    ib   vbuf vbuf sg13_hv_pmos w=35u l=2u ng=4      ; limiter: 3.5 x 10 uA = 35 uA for Isns and its copies
XMpd  pdn  pdn  s    vbuf sg13_hv_pmos w=40u l=2u ng=4      ; diode carrying Isns (22.5 uA at rest)
XMpx  nx   pdn  s    vbuf sg13_hv_pmos w=4u l=2u ng=1       ; 1:10 copy of Isns
XMnx  nx   nx   vss  vss  sg13_hv_nmos w=2u l=2u ng=1       ; fold the copy down
XRf   nx   nxf  vss  rhigh w=0.5u l=184u b=0               ; 500 kOhm and Cf: the loop's dominant pole, ~100 kHz
XCf   nxf  vss  cap_cmim w=45u l=45u                      ; ~3 pF
XMnx2 xk   nxf  vss  vss  sg13_hv_nmos w=10u l=2u ng=5      ; x5: sinks min(Isns, ~27 uA)/2 from K
* test-pin copy, 1:5, switched by test (its 4.5 uA also passes Mlim: the clamp is ~27 uA then)
XMpt  tp   pdn  s    vbuf sg13_hv_pmos w=8u l=2u ng=1       ; Isns/5 = I(mlo)/100
XMsw  itest testb tp vbuf sg13_hv_pmos w=10u l=0.4u ng=1    ; on when test = 1
XMt1  testb test vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1    ; small inverter for the switch's gate
XMt2  testb test vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1   ; its pull-down
XMi1  hizb hiz  vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1     ; small inverter for XMhs's gate
XMi2  hizb hiz  vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1    ; its pull-down
.ends xsense
