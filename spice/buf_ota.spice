*-------------------------------------------------------------------------------
* buf_ota.spice  transconductor of both floating buffers
*-------------------------------------------------------------------------------
* Degenerated hv PMOS pair with a symmetric mirror output onto node K (k), the
* power gate itself: the side of sk sinks 2x at k, the side of sc sources 2x
* through the PMOS mirror, so k rises with V(sk) - V(sc). The sizes that differ
* between the buffers are parameters, with their reasons in buf_hi and buf_lo.
.subckt buf_ota sk sc k ib hizb da pc vcn vbuf vss ldeg=45u wl=20u ll=4u ngl=2 wc=10u lc=1u wb=10u lb=2u

*---- bias ---------------------------------------------------------------------
XMp0  ib   ib   vbuf vbuf sg13_hv_pmos w=10u l=2u ng=1      ; 10 uA reference
XMhs  ib   hizb vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1     ; in hiz: ties the bias gate to vbuf, all mirrors off
XMpt  tail ib   vbuf vbuf sg13_hv_pmos w=50u l=2u ng=5      ; tail 50 uA: output current up to +-100 uA

*---- input pair ---------------------------------------------------------------
XMa   da   sk   sa   sa   sg13_hv_pmos w=20u l=1u ng=2      ; its side sinks at k
XMb   db   sc   sb   sb   sg13_hv_pmos w=20u l=1u ng=2      ; its side sources at k
XRsa  tail sa   vss rppd w=1u l={ldeg} b=0                  ; degeneration
XRsb  tail sb   vss rppd w=1u l={ldeg} b=0                  ; matched to XRsa

*---- mirrors ------------------------------------------------------------------
XMna  da   da   vss  vss  sg13_hv_nmos w={wl} l={ll} ng={ngl}       ; diode of side a
XMnb  db   db   vss  vss  sg13_hv_nmos w={wl} l={ll} ng={ngl}       ; diode of side b, matched to XMna
XMno  k    da   vss  vss  sg13_hv_nmos w={2*wl} l={ll} ng={2*ngl}   ; 2x sink from k
XMnb2 pc   db   vss  vss  sg13_hv_nmos w={wl} l={ll} ng={ngl}       ; 1x copy of side b
XMnbc pd   vcn  pc   vss  sg13_hv_nmos w={wc} l={lc} ng=1           ; cascode: holds pc at db's level
XMpb2 vcn  ib   vbuf vbuf sg13_hv_pmos w=10u l=2u ng=1      ; 10 uA into the cascode bias stack
XMcb1 vcn  vcn  cb1  vss  sg13_hv_nmos w={wb} l={lb} ng=1   ; two diodes: vcn ~ 2 Vgs
XMcb2 cb1  cb1  vss  vss  sg13_hv_nmos w={wb} l={lb} ng=1   ; lower diode of the stack
XMpd  pd   pd   vbuf vbuf sg13_hv_pmos w=40u l=4u ng=4      ; PMOS diode of side b
XMpo  k    pd   vbuf vbuf sg13_hv_pmos w=80u l=4u ng=8      ; 2x source into k, reaches vbuf - 0.2 V
XMphs pd   hizb vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1     ; in hiz: output source off
.ends buf_ota
