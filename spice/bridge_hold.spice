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
* hv devices on vddl, since thin oxide stays in the level shifter; 1.08 V of gate
* drive at ss_cold is enough for a few fF
XMip  hizb hiz_l vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1
XMin  hizb hiz_l vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1

*---- NAND of not hiz and both goods -------------------------------------------
* Loads are the two level shifters' input inverters, a few fF, so one micron is
* fast enough even at 1.08 V of gate drive.
XMpz  hz_l hizb   vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1
XMpa  hz_l good_a vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1
XMpb  hz_l good_b vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1
XMnz  hz_l hizb   n1   vss  sg13_hv_nmos w=2u l=0.45u ng=1
XMna  n1   good_a n2   vss  sg13_hv_nmos w=2u l=0.45u ng=1
XMnb  n2   good_b vss  vss  sg13_hv_nmos w=2u l=0.45u ng=1
.ends bridge_hold
