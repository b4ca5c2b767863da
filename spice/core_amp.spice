* core_amp: pommel-drive core amplifier, the first stage of the driver op-amp.
* PMOS-input folded cascode with a cascoded PMOS mirror load, NMOS common-source
* second stage driving r, Miller capacitor (cap_cmim) with an rppd nulling resistor.
* The driver is a unity-gain follower: inn is tied to out, which follows r.
* Ports: inp, inn  inputs, 0.1 V .. vdd-0.1 V (vdd 1.62-1.98 V)
*        r         output, 0.1 V .. 2.2 V and more; load: the floating buffers
*        ib        bias: the bias block sinks 10 uA from this pin
*        hiz       vbuf-level logic, active high: the inverting input is switched
*                  from inn to r, so r keeps following inp with the outer loop open
*        vbuf      buffer rail 3.0-3.6 V; vss ground
* Bias: ib 10 uA, tail 8 uA, folding sinks 2 x 10 uA, second stage 100 uA,
* three bias branches of 5 uA: 145 uA from vbuf in all, ib included.
* Slew Itail/Cc = 8 uA / 3.4 pF; unity-gain frequency gm1/(2 pi Cc).
.subckt core_amp inp inn r ib hiz vbuf vss
* bias mirror: diode on ib; unit PMOS 5u/4u carries 2 uA at Vov 0.3 V (tt)
XMPB ib ib vbuf vbuf sg13_hv_pmos w=25u l=4u ng=5     ; diode, 5 units, 10 uA from ib
XMPT tl ib vbuf vbuf sg13_hv_pmos w=20u l=4u ng=4     ; tail, 4 units = 8 uA: sets the slew with XCC
XMPN nb ib vbuf vbuf sg13_hv_pmos w=12.5u l=4u ng=2   ; 2.5 units = 5 uA into the sink-bias diode
XMPC vcn ib vbuf vbuf sg13_hv_pmos w=12.5u l=4u ng=2  ; 5 uA into the NMOS-cascode bias diode
XMP7 r ib vbuf vbuf sg13_hv_pmos w=250u l=4u ng=50    ; second-stage load, 50 units = 100 uA (gm11 for p2)
XMNB nb nb vss vss sg13_hv_nmos w=16u l=26u ng=2      ; sink-bias diode, half of XM3 at 5 uA: same Vgs
XMNC vcn vcn vss vss sg13_hv_nmos w=2u l=11u ng=1     ; W/L 0.18, Vov 0.8 V: puts XM3/XM4 at Vds 0.5 V
XMNP vcp nb vss vss sg13_hv_nmos w=16u l=26u ng=2     ; copy of XMNB: 5 uA out of XMPP
XMPP vcp vcp vbuf vbuf sg13_hv_pmos w=4u l=8u ng=1    ; W/L 0.5, Vsg 1.5 V: puts XM7/XM8 at Vsd 0.5 V
* input pair: 300 um2 each (offset), Vov 0.19 V at 4 uA (tt, 0.17 V at ff_cold); bulk on the common source
* to drop body effect, so the pair keeps its tail current to inp 2.2 V at vbuf 3.0 V
XM1 f1 inp tl tl sg13_hv_pmos w=40u l=7.5u ng=4
XM2 f2 g2 tl tl sg13_hv_pmos w=40u l=7.5u ng=4
* folding sinks: 10 uA each, 832 um2, Vov 0.44 V (their gm is 1.4 x the pair's: offset)
XM3 f1 nb vss vss sg13_hv_nmos w=32u l=26u ng=4
XM4 f2 nb vss vss sg13_hv_nmos w=32u l=26u ng=4
* NMOS cascodes, 6 uA each, low Vov to leave room between f1 and o1
XM5 o1 vcn f1 vss sg13_hv_nmos w=10u l=1u ng=1
XM6 d6 vcn f2 vss sg13_hv_nmos w=10u l=1u ng=1
* cascoded PMOS mirror: diode side d6 (inn side), output o1 (inp side)
XM7 p7 d6 vbuf vbuf sg13_hv_pmos w=22u l=10u ng=2      ; 220 um2, 6 uA, Vov 0.42 V (offset); its gate C sets the mirror pole
XM8 p8 d6 vbuf vbuf sg13_hv_pmos w=22u l=10u ng=2      ; matched to XM7
XM9 o1 vcp p7 vbuf sg13_hv_pmos w=10u l=1u ng=1        ; cascode
XM10 d6 vcp p8 vbuf sg13_hv_pmos w=10u l=1u ng=1       ; cascode
* second stage: 100 uA, gm 0.9 mS puts p2 at about 25 MHz into 5 pF; W for 113 uA at r = 0.1 V
XM11 r o1 vss vss sg13_hv_nmos w=48u l=1u ng=8
* Miller compensation: Rz 10.5 kOhm > 1/gm11 gives a left-half-plane zero near 4 MHz (phase lead)
XRZ o1 cz vss rppd w=1u l=40u b=0
XCC cz r cap_cmim w=47.5u l=47.5u                      ; 3.4 pF
* hiz: inverter on vbuf; transmission gates choose the pair's inverting gate g2
XMIP hizb hiz vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1
XMIN hizb hiz vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMAN inn hizb g2 vss sg13_hv_nmos w=10u l=0.45u ng=2   ; inn to g2 when hiz = 0; the NMOS passes the low inputs
XMAP inn hiz g2 vbuf sg13_hv_pmos w=20u l=0.4u ng=4    ; the PMOS passes the high inputs
XMBN r hiz g2 vss sg13_hv_nmos w=10u l=0.45u ng=2      ; r to g2 when hiz = 1
XMBP r hizb g2 vbuf sg13_hv_pmos w=20u l=0.4u ng=4
.ends core_amp
