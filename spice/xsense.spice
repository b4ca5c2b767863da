*-------------------------------------------------------------------------------
* xsense.spice  cross-current sense, cycle average and balance
*-------------------------------------------------------------------------------
* The loop follows Lish, "A Class A/B Floating Buffer BiCMOS Power Op-Amp",
* Section II end and Appendix, with its error taken as a current average: the
* sense current Isns = I(mlo)/20 is clipped to 0..2*Ix (Ix = 22.5 uA), turned
* into a voltage on a resistor, low-passed far below the excitation (~140 us),
* and compared with Ix on a matched resistor. A symmetric excitation then
* averages back to Ix, so no half cycle winds node K up. The comparing OTA's
* tail bounds the authority at K to +-2.2 uA.
.subckt xsense isns out xk itest test ib hold good vbuf vss

*---- bias ---------------------------------------------------------------------
XMp0  ib   ib   vbuf vbuf sg13_hv_pmos w=10u l=2u ng=1      ; 10 uA reference, line ib stays alive in hold
XMpr  vref ib   vbuf vbuf sg13_hv_pmos w=5.625u l=2u ng=1   ; Ix/4 into Rref: one unit of Mlim
XMpa  ib   hold bsw  vbuf sg13_hv_pmos w=2u l=0.4u ng=1     ; passes the bias to the switched line
XMhs  bsw  holdb vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1    ; in hold: switched line to vbuf, sense and OTA off

*---- msns drain held at out ---------------------------------------------------
XMot  ot   bsw  vbuf vbuf sg13_hv_pmos w=5u l=2u ng=1       ; equaliser tail 5 uA
XMo1  o1   out  ot   ot   sg13_hv_pmos w=10u l=1u ng=1      ; + input
XMo2  cg   isns ot   ot   sg13_hv_pmos w=10u l=1u ng=1      ; - input, cg rises when out > isns
XMo3  o1   o1   vss  vss  sg13_hv_nmos w=4u l=2u ng=1       ; mirror load, Vov ~0.3 V
XMo4  cg   o1   vss  vss  sg13_hv_nmos w=4u l=2u ng=1       ; matched to XMo3
XCcg  cg   vss  cap_cmim w=12u l=12u                        ; ~0.2 pF, equaliser's dominant pole
XMc   pdn  cg   isns isns sg13_hv_nmos w=100u l=0.45u ng=10 ; isolated p-well: no body effect at 0.9 V

*---- sense diode, clip and copies ---------------------------------------------
* Mlim feeds the common source s of the diode and its copies, so below the
* clip the copies are exact and above it Isns itself stops at Mlim/1.25.
XMlim s    bsw  vbuf vbuf sg13_hv_pmos w=56.25u l=2u ng=10  ; 56.25 uA: Isns clips at 45 uA = 2*Ix
XMpd  pdn  pdn  s    vbuf sg13_hv_pmos w=40u l=2u ng=4      ; carries Isns
XMpf  v1   pdn  s    vbuf sg13_hv_pmos w=10u l=2u ng=1      ; Isns/4 into Rsen
XRsen v1   vss  vss rhigh w=1u l=56.5u b=0                  ; 80 kOhm: 0.45 V at Ix, 0.9 V at the clip
XRref vref vss  vss rhigh w=1u l=56.5u b=0                  ; matched to Rsen: the average's target

*---- cycle average ------------------------------------------------------------
XRf   v1   vfr  vss rhigh w=0.5u l=4700u b=0                ; 14 MOhm with Cf: tau ~140 us, +-1 uA ripple at K
XMsf  vfr  holdb vf  vss  sg13_hv_nmos w=1u l=0.45u ng=1    ; open in hold: Cf keeps the learned state
XCf   vf   vss  cap_cmim w=80u l=80u                        ; ~9.5 pF
XMsp  vref goodb vf  vss  sg13_hv_nmos w=1u l=0.45u ng=1    ; precharge to Ix until the supplies are good

*---- balance OTA into K -------------------------------------------------------
XMta  ta   bsw  vbuf vbuf sg13_hv_pmos w=2.2u l=2u ng=1     ; tail 2.2 uA: +-2.2 uA authority at K
XMq1  qa   vf   ta   ta   sg13_hv_pmos w=40u l=1u ng=4      ; average, near weak inversion: Gm ~20 uS
XMq2  qb   vref ta   ta   sg13_hv_pmos w=40u l=1u ng=4      ; target, matched to XMq1
XMna  qa   qa   vss  vss  sg13_hv_nmos w=4u l=2u ng=1       ; diode of the average's side; W/L 2, not 0.5: inputs at 0.29 V (125 C, bcs) left XMq1 in triode
XMnb  qb   qb   vss  vss  sg13_hv_nmos w=4u l=2u ng=1       ; diode of the target's side
XMna2 pm   qa   vss  vss  sg13_hv_nmos w=4u l=2u ng=1       ; copy to the PMOS mirror
XMpm  pm   pm   vbuf vbuf sg13_hv_pmos w=4u l=4u ng=1       ; PMOS diode
XMpo  xk   pm   vbuf vbuf sg13_hv_pmos w=4u l=4u ng=1       ; sources I(qa) into K
XMnbo xk   qb   vss  vss  sg13_hv_nmos w=4u l=2u ng=1       ; sinks I(qb) from K: net I(qa) - I(qb)

*---- test-pin copy ------------------------------------------------------------
XMpt  tp   pdn  s    vbuf sg13_hv_pmos w=8u l=2u ng=1       ; Isns/5 = I(mlo)/100
XMsw  itest testb tp vbuf sg13_hv_pmos w=10u l=0.4u ng=1    ; on when test = 1

*---- logic --------------------------------------------------------------------
XMt1  testb test vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1
XMt2  testb test vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
XMh1  holdb hold vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1
XMh2  holdb hold vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
XMg1  goodb good vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1
XMg2  goodb good vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
.ends xsense
