*-------------------------------------------------------------------------------
* bridge_hold.spice  one hold request for both bridge sides
*-------------------------------------------------------------------------------
* hz_l = hiz_l or not good_a or not good_b, at vddl level, into both sides'
* hiz level shifters. A side that is down or still held must hold the other too,
* or the side that runs drives the coil into its junctions (design review H4).
* good_a and good_b swing to vbuf, so every device they reach is hv: the PMOS see
* vbuf on the gate and vddl on the source, 2.3 V of reverse Vgs at ff_cold.
.subckt bridge_hold hiz_l good_a good_b hz_l vddl vss

*---- hiz inverted -------------------------------------------------------------
* hv devices on vddl, since thin oxide stays in the level shifter
XMip  hizb hiz_l vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1    ; twice the NMOS width, for the PMOS's lower mobility
XMin  hizb hiz_l vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1   ; its only load is the NAND's two gates

*---- NAND of not hiz and both goods -------------------------------------------
XMpz  hz_l hizb   vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1   ; any one pulls hz_l up: two shifter inputs and ~20 fF of route
XMpa  hz_l good_a vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1   ; as XMpz; Vgs +2.3 V off at ff_cold
XMpb  hz_l good_b vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1   ; as XMpz
XMnz  hz_l hizb   n1   vss  sg13_hv_nmos w=2u l=0.45u ng=1  ; three in series, so twice a single pull-down's width
XMna  n1   good_a n2   vss  sg13_hv_nmos w=2u l=0.45u ng=1  ; as XMnz
XMnb  n2   good_b vss  vss  sg13_hv_nmos w=2u l=0.45u ng=1  ; as XMnz
.ends bridge_hold
