*-------------------------------------------------------------------------------
* bias.spice  bias distribution and supply-good hold
*-------------------------------------------------------------------------------
* Every bias current comes from iref, with no self-biased loop. Each supply is
* divided by a kit-resistor ratio onto an hv NMOS loaded by a 5 uA copy of iref
* near its zero-temperature-coefficient point, so its Vgs (~1.06 V, +-6 % over
* corners) is the threshold: vdd > ~1.38 V, vbuf > ~2.65 V, iref > ~5 uA, with
* 25-85 mV of hysteresis. good rises 2.5-3 us after the last condition and falls
* at once; hold = hiz or not good, at once; holdg is hold with its fall delayed
* ~1 us, for the buffers. Own current 37-52 uA from vbuf, 3-6 uA from vdd.
.subckt bias iref hiz ib_core ib_hi ib_lo ib_x hold holdg good vdd vbuf vss

* --- iref mirror: unit = w=4u l=4u per 5 uA (1.25 uA/sq, Vov ~0.2 V, sigma(Vt) ~1.8 mV)
* iref -> Rc -> nb; M1 (gate nb) under cascode M2 (gate iref): M1 Vds = Vgs1 + Iref*Rc - Vgs2
XRc iref nb vss rppd w=0.5u l=39u b=0
* Rc: 20 kOhm, 0.2 V across it holds M1 and the outputs at Vds 0.26-0.32 V, out of triode
XM1 nc nb vss vss sg13_hv_nmos w=8u l=4u ng=2
* M1: reference, two units for 10 uA, diode-connected through M2; long L for matching
XM2 nb iref nc vss sg13_hv_nmos w=8u l=1u ng=2
* M2: reference cascode, short L: its Vgs sits below M1's, so Vds(M1) = Iref*Rc + ~0.1 V

* --- four 10 uA sinks (two units each, separate instances), cascoded
XMo1 s1 nb vss vss sg13_hv_nmos w=8u l=4u ng=2
XMc1 ib_core iref s1 vss sg13_hv_nmos w=8u l=1u ng=2
XMo2 s2 nb vss vss sg13_hv_nmos w=8u l=4u ng=2
XMc2 ib_hi iref s2 vss sg13_hv_nmos w=8u l=1u ng=2
XMo3 s3 nb vss vss sg13_hv_nmos w=8u l=4u ng=2
XMc3 ib_lo iref s3 vss sg13_hv_nmos w=8u l=1u ng=2
XMo4 s4 nb vss vss sg13_hv_nmos w=8u l=4u ng=2
XMc4 ib_x iref s4 vss sg13_hv_nmos w=8u l=1u ng=2

* --- 5 uA copy into a PMOS diode: the loads of the two supply detectors
XMop sp nb vss vss sg13_hv_nmos w=4u l=4u ng=1
XMcp pg iref sp vss sg13_hv_nmos w=4u l=1u ng=1
XMpd pg pg vbuf vbuf sg13_hv_pmos w=4u l=4u ng=1
* Mpd: |Vgs| 1.19-1.32 V at 5 uA, leaves >1 V for the sink below 2.4 V of vbuf

* --- vdd detector: dd high (bad) while vdd*10/13 < Vgs(Mdd at 5 uA)
XRd1 vdd td1 vss rhigh w=0.5u l=9.2u b=0
XRd2 td1 td2 vss rhigh w=0.5u l=9.2u b=0
XRd3 td2 td3 vss rhigh w=0.5u l=9.2u b=0
XRd4 td3 td4 vss rhigh w=0.5u l=9.2u b=0
XRd5 td4 td5 vss rhigh w=0.5u l=9.2u b=0
XRd6 td5 td6 vss rhigh w=0.5u l=9.2u b=0
XRd7 td6 td7 vss rhigh w=0.5u l=9.2u b=0
XRd8 td7 td8 vss rhigh w=0.5u l=9.2u b=0
XRd9 td8 td9 vss rhigh w=0.5u l=9.2u b=0
XRd10 td9 td10 vss rhigh w=0.5u l=9.2u b=0
XRd11 td10 td11 vss rhigh w=0.5u l=9.2u b=0
XRd12 td11 td12 vss rhigh w=0.5u l=9.2u b=0
XRd13 td12 vss vss rhigh w=0.5u l=9.2u b=0
* Rd1-13: thirteen equal 27.5 kOhm units, 5 uA from vdd; tap td3 = 10/13 vdd by ratio only
XMdd dd td3 vss vss sg13_hv_nmos w=2u l=4u ng=1
* Mdd: 5 uA at W/L 0.5 is near the hv NMOS zero-TC point at L=4u; 8 um2, sigma(Vt) ~2.5 mV
XMpld dd pg vbuf vbuf sg13_hv_pmos w=4u l=4u ng=1
* Mpld: 5 uA load, same size as Mpd
XMhd hd td3 vss vss sg13_hv_nmos w=0.5u l=8u ng=1
XMswd dd g hd vss sg13_hv_nmos w=1u l=0.45u ng=1
* Mhd/Mswd: 1/8 of Mdd in W/L, added once good: the falling threshold is lower (hysteresis)

* --- vbuf detector: db high (bad) while vbuf*2/5 < Vgs(Mdb at 5 uA)
XRb1 vbuf tb1 vss rhigh w=0.5u l=44.5u b=0
XRb2 tb1 tb2 vss rhigh w=0.5u l=44.5u b=0
XRb3 tb2 tb3 vss rhigh w=0.5u l=44.5u b=0
XRb4 tb3 tb4 vss rhigh w=0.5u l=44.5u b=0
XRb5 tb4 vss vss rhigh w=0.5u l=44.5u b=0
* Rb1-5: five equal 132 kOhm units, 5 uA from vbuf; tap tb3 = 2/5 vbuf by ratio only
XMdb db tb3 vss vss sg13_hv_nmos w=2u l=4u ng=1
* Mdb: same device as Mdd
XMplb db pg vbuf vbuf sg13_hv_pmos w=4u l=4u ng=1
XMhb hb tb3 vss vss sg13_hv_nmos w=0.5u l=8u ng=1
XMswb db g hb vss sg13_hv_nmos w=1u l=0.45u ng=1

* --- iref check: di high (bad) while Iref/2 < (vbuf - Vgs(Mpr))/Ri/8 (~2.5 uA)
XRi pr vss vss rppd w=0.5u l=200u b=0
* Ri: rppd ~103 kOhm (+-11 % over corners), ~20 uA at vbuf 3.3 V; independent of iref
XMpr pr pr vbuf vbuf sg13_hv_pmos w=32u l=4u ng=8
XMpi di pr vbuf vbuf sg13_hv_pmos w=3.6u l=4u ng=1
* Mpi: 0.9/8 of Mpr, ~2.3 uA pull-up against a 5 uA copy: trips at Iref ~5 uA
XMoi si nb vss vss sg13_hv_nmos w=4u l=4u ng=1
XMci di iref si vss sg13_hv_nmos w=4u l=1u ng=1
* Moi/Mci: 5 uA copy of iref, cascoded

* --- logic on vbuf: g = NOR(dd, db, di); ge = g with a delayed rise; good = ge; hold = NAND(ge, NOT hiz)
XMn1 g dd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMn2 g db vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMn3 g di vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMp1 g1 dd vbuf vbuf sg13_hv_pmos w=1u l=0.4u ng=1
XMp2 g2 db g1 vbuf sg13_hv_pmos w=1u l=0.4u ng=1
XMp3 g di g2 vbuf sg13_hv_pmos w=1u l=0.4u ng=1
* NOR: weak series PMOS, so any bad input wins even while vbuf is below a threshold
XCg g vss cap_cmim w=7u l=7u
* Cg: ~74 fF holds g at vss while vbuf ramps
XMgbn gb g vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMgbp gb g vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1
* --- release delay: gd charges at ~0.25 uA into Cd once g is high (~3 us), resets at once
XMcs gc pg vbuf vbuf sg13_hv_pmos w=0.4u l=8u ng=1
* Mcs: 1/20 of a 5 uA unit in W/L, ~0.25 uA, a copy of iref so the delay holds over corners
XMcw gd gb gc vbuf sg13_hv_pmos w=1u l=0.4u ng=1
XMdr gd gb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* Mdr: empties Cd within ns when any condition goes bad
XCd gd vss cap_cmim w=18u l=18u
* Cd: ~0.49 pF; 0.49 pF * ~1.6 V / 0.25 uA: 2.5-3.0 us over the corners
XMd1n gdb gd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMd1p gdb gd vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1
XMd2n ge gdb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMd2p ge gdb vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1
* ge: g delayed on its rise only
XMgon good gdb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMgop good gdb vbuf vbuf sg13_hv_pmos w=4u l=0.4u ng=1
XMzn hzb hiz vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMzp hzb hiz vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1
XMhp1 hold ge vbuf vbuf sg13_hv_pmos w=8u l=0.4u ng=2
XMhp2 hold hzb vbuf vbuf sg13_hv_pmos w=8u l=0.4u ng=2
XMhn1 hold ge hn vss sg13_hv_nmos w=4u l=0.45u ng=1
XMhn2 hn hzb vss vss sg13_hv_nmos w=4u l=0.45u ng=1
* hold NAND: 8 um PMOS pulls 0.5 pF up in a few ns

*---- gate release after the core and the loop ---------------------------------
* holdg rises with hold at once and falls about 1 us after it, so the buffers
* release the power gates only once core_amp and xsense have taken over.
XMhi1 holdn hold vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1
XMhi2 holdn hold vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
XMru  hd   holdn vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1    ; recharges Ch at once in hold
XMrd  hd   nb    vss  vss  sg13_hv_nmos w=0.5u l=8u ng=1    ; ~0.3 uA copy of iref: ~1 us to the NOR's threshold
XCh   hd   vss  cap_cmim w=12u l=12u                        ; ~0.21 pF
XMr1  nh   hold vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
XMr2  nh   hd   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
XMr3  nr   hold vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1
XMr4  nh   hd   nr   vbuf sg13_hv_pmos w=2u l=0.4u ng=1
XMgp  holdg nh  vbuf vbuf sg13_hv_pmos w=8u l=0.4u ng=2     ; drives both buffers' switches
XMgn  holdg nh  vss  vss  sg13_hv_nmos w=4u l=0.45u ng=1
.ends bias
