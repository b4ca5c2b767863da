*-------------------------------------------------------------------------------
* core_amp.spice  driver op-amp: folded cascode and Miller stage
*-------------------------------------------------------------------------------
.subckt core_amp inp inn r ib hiz vbuf vss

*---- bias ---------------------------------------------------------------------
XMPB  ib   ib   vbuf vbuf sg13_hv_pmos w=25u  l=4u  ng=5   ; 10 uA from ib, unit finger 5u/4u = 2 uA
XMPT  tl   ib   vbuf vbuf sg13_hv_pmos w=15u  l=4u  ng=3   ; tail 6 uA: slew 6 uA / 2.2 pF = 2.7 V/us
XMPN  nb   ib   vbuf vbuf sg13_hv_pmos w=12.5u l=4u ng=2   ; 5 uA into the sink-bias diode
XMPC  vcn  ib   vbuf vbuf sg13_hv_pmos w=12.5u l=4u ng=2   ; 5 uA into the NMOS-cascode bias diode
XMP7  r    ib   vbuf vbuf sg13_hv_pmos w=250u l=4u  ng=50  ; second-stage load, 100 uA
XMNB  nb   nb   vss  vss  sg13_hv_nmos w=16u  l=26u ng=2   ; sink-bias diode, 2.5 uA a finger
XMNC  vcn  vcn  vss  vss  sg13_hv_nmos w=2u   l=11u ng=1   ; W/L 0.18, Vov 0.8 V: sinks at Vds 0.45-0.63 V
XMNP  vcp  nb   vss  vss  sg13_hv_nmos w=16u  l=26u ng=2   ; copy of XMNB, 5 uA out of XMPP
XMPP  vcp  vcp  vbuf vbuf sg13_hv_pmos w=4u   l=8u  ng=1   ; Vsg 1.5 V: loads at Vsd 0.42-0.58 V

*---- input pair ---------------------------------------------------------------
* Weak inversion gives the bandwidth without more tail current: gm/Id 24 at 3 uA (tt), so gm 72 uS
* into 2.2 pF puts the unity-gain frequency near 5 MHz. Bulk on the common source drops the body
* effect, so the pair keeps its tail current to inp 2.2 V at vbuf 3.0 V.
XM1   f1   inp  tl   tl   sg13_hv_pmos w=400u l=1u  ng=40 ; 400 um2: L 1 um keeps dL mismatch small
XM2   f2   g2   tl   tl   sg13_hv_pmos w=400u l=1u  ng=40 ; matched to XM1

*---- folding sinks ------------------------------------------------------------
XM3   f1   nb   vss  vss  sg13_hv_nmos w=56u  l=26u ng=7   ; 17.5 uA, 1456 um2 at Vov 0.44 V (offset)
XM4   f2   nb   vss  vss  sg13_hv_nmos w=56u  l=26u ng=7   ; matched to XM3

*---- cascodes -----------------------------------------------------------------
XM5   o1   vcn  f1   vss  sg13_hv_nmos w=24u  l=1u  ng=2   ; 14.5 uA, low Vov for room between f1 and o1
XM6   d6   vcn  f2   vss  sg13_hv_nmos w=24u  l=1u  ng=2   ; matched to XM5

*---- mirror load --------------------------------------------------------------
* The mirror's gate node is a pole-zero doublet in the loop. 14.5 uA in 200 um2 at Vov 0.32 V puts
* it near 8 MHz. At 6 uA it sat at 3 MHz and cost a quarter of the unity-gain frequency.
XM7   p7   d6   vbuf vbuf sg13_hv_pmos w=40u  l=5u  ng=4   ; 200 um2 (offset), gm 76 uS
XM8   p8   d6   vbuf vbuf sg13_hv_pmos w=40u  l=5u  ng=4   ; matched to XM7
XM9   o1   vcp  p7   vbuf sg13_hv_pmos w=24u  l=1u  ng=2   ; cascode
XM10  d6   vcp  p8   vbuf sg13_hv_pmos w=24u  l=1u  ng=2   ; cascode

*---- second stage -------------------------------------------------------------
XM11  r    o1   vss  vss  sg13_hv_nmos w=48u  l=1u  ng=8   ; 100 uA, gm 1 mS; W for 113 uA at r = 0.1 V

*---- Miller compensation ------------------------------------------------------
* Rz sets a left-half-plane zero near 6 MHz. Above it the loop gain flattens at about gm1*Rz, and
* gm1 is highest cold, so a larger Rz buys phase at ss_hot with gain margin at ff_cold (13.7 dB left).
XRZ   o1   cz   vss  rppd     w=1u    l=48u  b=0           ; 12.6 kOhm: 6.3 kOhm left 55.5 deg at ss, 1.62 V, 125 C, bcs
XCC   cz   r    cap_cmim      w=38.3u l=38.3u              ; 2.2 pF

*---- hiz ----------------------------------------------------------------------
* In hiz the pair's inverting gate g2 moves from inn to r, so the core stays a closed-loop follower
* while the outer loop is open.
* The switches' channels couple inn's and r's edges into their gates, and at ff_cold vbuf is 3.6 V,
* so a select line kicked 1 mV past its rail already puts its inverter over the 3.6 V stress bound
* (design review R4). The selects are therefore driven here, wide, and not from the shared hold line.
XMIP  hizb hiz  vbuf vbuf sg13_hv_pmos w=20u  l=0.4u  ng=4 ; inverter on vbuf, wide: holds hizb at vbuf
XMIN  hizb hiz  vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1
XMLP  hizl hizb vbuf vbuf sg13_hv_pmos w=8u   l=0.4u  ng=1 ; local copy of hiz for the switches
XMLN  hizl hizb vss  vss  sg13_hv_nmos w=40u  l=0.45u ng=8 ; wide: holds hizl at vss (XMAP's channel was 3.6 mV on hold)
XMAN  inn  hizb g2   vss  sg13_hv_nmos w=10u  l=0.45u ng=2 ; inn to g2, NMOS passes the low inputs
XMAP  inn  hizl g2   vbuf sg13_hv_pmos w=20u  l=0.4u  ng=4 ; PMOS passes the high inputs
XMBN  r    hizl g2   vss  sg13_hv_nmos w=10u  l=0.45u ng=2 ; r to g2 in hiz
XMBP  r    hizb g2   vbuf sg13_hv_pmos w=20u  l=0.4u  ng=4
.ends core_amp
