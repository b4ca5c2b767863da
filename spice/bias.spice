*-------------------------------------------------------------------------------
* bias.spice  bias distribution and supply-good hold
*-------------------------------------------------------------------------------
* Every bias current is a copy of iref; there is no self-biased loop. Each supply
* detector is a kit-resistor divider onto an hv NMOS loaded by a 5 uA copy of iref
* near its zero-temperature-coefficient point, so its Vgs (~1.06 V) is the
* threshold: vdd > ~1.38 V, vbuf > ~2.65 V, iref > ~5 uA.
.subckt bias iref hiz ib_core ib_hi ib_lo ib_x hold holdg good vdd vbuf vss

*---- iref mirror --------------------------------------------------------------
* Unit w=4u l=4u per 5 uA: 1.25 uA/sq, Vov ~0.2 V, sigma(Vt) ~1.8 mV.
XRc   iref nb   vss  rppd w=0.5u l=39u b=0                  ; 20 kOhm: M1 and the outputs at Vds 0.26-0.32 V
XM1   nc   nb   vss  vss  sg13_hv_nmos w=8u l=4u ng=2       ; reference, two units for 10 uA, long L for matching
XM2   nb   iref nc   vss  sg13_hv_nmos w=8u l=1u ng=2       ; reference cascode, short L: Vds(M1) = Iref*Rc + ~0.1 V

*---- four 10 uA sinks ---------------------------------------------------------
XMo1  s1   nb   vss  vss  sg13_hv_nmos w=8u l=4u ng=2       ; core_amp, two units
XMc1  ib_core iref s1 vss sg13_hv_nmos w=8u l=1u ng=2       ; cascode
XMo2  s2   nb   vss  vss  sg13_hv_nmos w=8u l=4u ng=2       ; buf_hi
XMc2  ib_hi iref s2  vss  sg13_hv_nmos w=8u l=1u ng=2       ; cascode
XMo3  s3   nb   vss  vss  sg13_hv_nmos w=8u l=4u ng=2       ; buf_lo
XMc3  ib_lo iref s3  vss  sg13_hv_nmos w=8u l=1u ng=2       ; cascode
XMo4  s4   nb   vss  vss  sg13_hv_nmos w=8u l=4u ng=2       ; xsense
XMc4  ib_x iref s4   vss  sg13_hv_nmos w=8u l=1u ng=2       ; cascode

*---- detector loads -----------------------------------------------------------
XMop  sp   nb   vss  vss  sg13_hv_nmos w=4u l=4u ng=1       ; 5 uA copy, one unit
XMcp  pg   iref sp   vss  sg13_hv_nmos w=4u l=1u ng=1       ; cascode
XMpd  pg   pg   vbuf vbuf sg13_hv_pmos w=4u l=4u ng=1       ; |Vgs| 1.19-1.32 V: >1 V left for the sink below 2.4 V of vbuf

*---- vdd detector: dd high (bad) while vdd*10/13 < Vgs(Mdd) ---------------------
XRd1  vdd  td1  vss  rhigh w=0.5u l=9.2u b=0                ; thirteen equal 27.5 kOhm units, 5 uA from vdd
XRd2  td1  td2  vss  rhigh w=0.5u l=9.2u b=0
XRd3  td2  td3  vss  rhigh w=0.5u l=9.2u b=0                ; tap td3 = 10/13 vdd, by ratio only
XRd4  td3  td4  vss  rhigh w=0.5u l=9.2u b=0
XRd5  td4  td5  vss  rhigh w=0.5u l=9.2u b=0
XRd6  td5  td6  vss  rhigh w=0.5u l=9.2u b=0
XRd7  td6  td7  vss  rhigh w=0.5u l=9.2u b=0
XRd8  td7  td8  vss  rhigh w=0.5u l=9.2u b=0
XRd9  td8  td9  vss  rhigh w=0.5u l=9.2u b=0
XRd10 td9  td10 vss  rhigh w=0.5u l=9.2u b=0
XRd11 td10 td11 vss  rhigh w=0.5u l=9.2u b=0
XRd12 td11 td12 vss  rhigh w=0.5u l=9.2u b=0
XRd13 td12 vss  vss  rhigh w=0.5u l=9.2u b=0
XMdd  dd   td3  vss  vss  sg13_hv_nmos w=2u l=4u ng=1       ; W/L 0.5 at 5 uA: near the zero-TC point; 8 um2, sigma(Vt) ~2.5 mV
XMpld dd   pg   vbuf vbuf sg13_hv_pmos w=4u l=4u ng=1       ; 5 uA load, as Mpd
XMhd  hd   td3  vss  vss  sg13_hv_nmos w=0.5u l=8u ng=1     ; 1/8 of Mdd in W/L: hysteresis, 25-85 mV
XMswd dd   g    hd   vss  sg13_hv_nmos w=1u l=0.45u ng=1    ; adds Mhd once good: the falling threshold is lower

*---- vbuf detector: db high (bad) while vbuf*2/5 < Vgs(Mdb) ---------------------
XRb1  vbuf tb1  vss  rhigh w=0.5u l=44.5u b=0               ; five equal 132 kOhm units, 5 uA from vbuf
XRb2  tb1  tb2  vss  rhigh w=0.5u l=44.5u b=0
XRb3  tb2  tb3  vss  rhigh w=0.5u l=44.5u b=0               ; tap tb3 = 2/5 vbuf, by ratio only
XRb4  tb3  tb4  vss  rhigh w=0.5u l=44.5u b=0
XRb5  tb4  vss  vss  rhigh w=0.5u l=44.5u b=0
XMdb  db   tb3  vss  vss  sg13_hv_nmos w=2u l=4u ng=1       ; as Mdd
XMplb db   pg   vbuf vbuf sg13_hv_pmos w=4u l=4u ng=1       ; 5 uA load
XMhb  hb   tb3  vss  vss  sg13_hv_nmos w=0.5u l=8u ng=1     ; hysteresis, as Mhd
XMswb db   g    hb   vss  sg13_hv_nmos w=1u l=0.45u ng=1

*---- iref check: di high (bad) while iref is under ~5 uA -----------------------
XRi   pr   vss  vss  rppd w=0.5u l=200u b=0                 ; ~103 kOhm, ~20 uA at vbuf 3.3 V, independent of iref
XMpr  pr   pr   vbuf vbuf sg13_hv_pmos w=32u l=4u ng=8      ; diode of that current
XMpi  di   pr   vbuf vbuf sg13_hv_pmos w=3.6u l=4u ng=1     ; 0.9/8 of Mpr, ~2.3 uA against a 5 uA copy: trips at Iref ~5 uA
XMoi  si   nb   vss  vss  sg13_hv_nmos w=4u l=4u ng=1       ; 5 uA copy of iref
XMci  di   iref si   vss  sg13_hv_nmos w=4u l=1u ng=1       ; cascode

*---- good: g = NOR(dd, db, di), its rise delayed ------------------------------
XMn1  g    dd   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
XMn2  g    db   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
XMn3  g    di   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
XMp1  g1   dd   vbuf vbuf sg13_hv_pmos w=1u l=0.4u ng=1     ; weak series PMOS: any bad input wins while vbuf is low
XMp2  g2   db   g1   vbuf sg13_hv_pmos w=1u l=0.4u ng=1
XMp3  g    di   g2   vbuf sg13_hv_pmos w=1u l=0.4u ng=1
XCg   g    vss  cap_cmim w=7u l=7u                          ; ~74 fF: holds g at vss while vbuf ramps
XMgbn gb   g    vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
XMgbp gb   g    vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1
XMcs  gc   pg   vbuf vbuf sg13_hv_pmos w=0.4u l=8u ng=1     ; 1/20 of a unit, ~0.25 uA: the delay follows iref over corners
XMcw  gd   gb   gc   vbuf sg13_hv_pmos w=1u l=0.4u ng=1     ; charges Cd once g is high
XMdr  gd   gb   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1    ; empties Cd within ns when a condition goes bad
XCd   gd   vss  cap_cmim w=18u l=18u                        ; ~0.49 pF * ~1.6 V / 0.25 uA: 2.5-3.0 us
XMd1n gdb  gd   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
XMd1p gdb  gd   vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1
XMd2n ge   gdb  vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
XMd2p ge   gdb  vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1
XMgon good gdb  vss  vss  sg13_hv_nmos w=2u l=0.45u ng=1
XMgop good gdb  vbuf vbuf sg13_hv_pmos w=4u l=0.4u ng=1

*---- hold = NAND(ge, not hiz) --------------------------------------------------
XMzn  hzb  hiz  vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
XMzp  hzb  hiz  vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1
XMhp1 hold ge   vbuf vbuf sg13_hv_pmos w=8u l=0.4u ng=2     ; 8 um: pulls 0.5 pF of hold line up in a few ns
XMhp2 hold hzb  vbuf vbuf sg13_hv_pmos w=8u l=0.4u ng=2
XMhn1 hold ge   hn   vss  sg13_hv_nmos w=4u l=0.45u ng=1
XMhn2 hn   hzb  vss  vss  sg13_hv_nmos w=4u l=0.45u ng=1

*---- holdg: hold with its fall delayed 1.5-2.5 us -------------------------------
* The buffers release the power gates only once core_amp and xsense have taken
* over. The delay has its own capacitor node hr: on the vdd detector's hysteresis
* node it emptied through Mhd in tens of ns and, in hold, pulled dd toward vbuf.
XMhi1 holdn hold vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1
XMhi2 holdn hold vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
XMru  hr   holdn vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1    ; recharges Ch at once in hold
XMrd  hr   nb   vss  vss  sg13_hv_nmos w=0.5u l=8u ng=1     ; ~0.3 uA copy of iref: 1.5 us to the NOR's threshold, 2-2.5 us drawn
XCh   hr   vss  cap_cmim w=12u l=12u                        ; ~0.21 pF
XMr1  nh   hold vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
XMr2  nh   hr   vss  vss  sg13_hv_nmos w=1u l=0.45u ng=1
XMr3  nr   hold vbuf vbuf sg13_hv_pmos w=2u l=0.4u ng=1
XMr4  nh   hr   nr   vbuf sg13_hv_pmos w=2u l=0.4u ng=1
XMgp  holdg nh  vbuf vbuf sg13_hv_pmos w=8u l=0.4u ng=2     ; drives both buffers' switches
XMgn  holdg nh  vss  vss  sg13_hv_nmos w=12u l=0.45u ng=3    ; wide: holds holdg at vss while gh and gl swing at a load reversal
.ends bias
