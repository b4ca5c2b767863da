* lvlshift: one register bit from the 1.2 V domain (vddl) to the buffer rail (vbuf 3.0-3.6 V).
* Ports: in (vddl logic, from pommel_reg), out (= in, at vbuf level), outb (its complement),
*        vddl (1.08-1.32 V), vbuf (3.0-3.6 V), vss.
* Chain: sg13_lv inverter on vddl (the register's output cell): in -> a; a second sg13_lv
* inverter: a -> b. hv latch with source-driven pull-downs: mn1 (p) and mn2 (q) have their gates
* on vddl and their sources on b and a, so the one whose source is low conducts, and neither can
* conduct while vddl is below the hv threshold, whatever in is. Weak cross-coupled PMOS loads,
* NMOS keepers, hv inverters drive out (from q) and outb (from p).
* Reset state out = 0 V, outb = vbuf whatever the supply order (design review R6): with vddl
* absent both pull-downs are off, and the latch is set by cq (q to vbuf) and cp (p to vss): a
* vbuf ramp lifts q, p stays low and the keeper mk1 holds it. A vddl that ramps later with in
* low turns mn1 on (b low), which confirms the state, while mn2's Vgs stays below 0.25 V.
* Current: no static current from vbuf or vddl once settled (leakage only). Each output drives
* about 0.2 pF; propagation under 15 ns at every corner. No hv device sees more than vbuf
* (p overshoots it by 6 mV for about 1 ns at ff_cold: q's step through mpp's gate).
.subckt lvlshift in out outb vddl vbuf vss
* vddl side: the register's output cell and its complement, sized as the kit's sg13g2_inv_1
XMLP1 a in vddl vddl sg13_lv_pmos w=1.12u l=0.13u   ; inv_1 pull-up
XMLN1 a in vss vss sg13_lv_nmos w=0.74u l=0.13u     ; inv_1 pull-down; sinks mn2's current, a rises < 60 mV
XMLP2 b a vddl vddl sg13_lv_pmos w=1.12u l=0.13u    ; inv_1 pull-up
XMLN2 b a vss vss sg13_lv_nmos w=0.74u l=0.13u      ; inv_1 pull-down; sinks mn1's current
* source-driven pull-downs, gates on vddl: no gate edge kicks the latch nodes above vbuf;
* each beats a pull-up about 3:1 with Vgs = vddl 1.08 V at ss (46-67 uA against 14-23 uA)
XMN1 p vddl b vss sg13_hv_nmos w=2u l=0.45u         ; p down when in = 0: 46 uA at ss_hot, 234 at ff_cold
XMN2 q vddl a vss sg13_hv_nmos w=2u l=0.45u         ; q down when in = 1; same as mn1
* weak pull-ups, long L so that the 1.08 V pull-downs win at every corner; small gate area
* (0.36 um2) so that q's step couples little into p through mpp's gate
XMPP p q vbuf vbuf sg13_hv_pmos w=0.3u l=1.2u       ; 14-39 uA at Vgs -3.0..-3.6 V over corners
XMPQ q p vbuf vbuf sg13_hv_pmos w=0.3u l=1.2u       ; same as mpp: the latch is symmetric
* keepers: hold the low node at vss when neither pull-down conducts (vddl absent)
XMK1 p q vss vss sg13_hv_nmos w=0.5u l=0.45u        ; holds p low while q is high; off as q falls
XMK2 q p vss vss sg13_hv_nmos w=0.5u l=0.45u        ; holds q low while p is high
* power-up state: the bare latch comes up either way (wrong at tt and ss_hot, and in half of
* mismatch seeds); 1 um x 1 um of cmim on q alone sets it right in 29 of 30 seeds, so the
* lean is a few fF at most, and cq with cp are more than 10 times that
XCQ vbuf q cap_cmim w=4u l=4u                       ; 25 fF: q follows a vbuf ramp
XCP p vss cap_cmim w=4u l=4u                        ; 25 fF: p stays at vss; damps the kick on p
* output drivers on vbuf, 0.2 pF each
XMOP out q vbuf vbuf sg13_hv_pmos w=4u l=0.4u       ; out rises 10-90% in 0.7-2.3 ns into 0.2 pF
XMON out q vss vss sg13_hv_nmos w=2u l=0.45u        ; out low when q high (reset); falls in 1.2-2.9 ns
XMBP outb p vbuf vbuf sg13_hv_pmos w=4u l=0.4u      ; outb high when p low (reset)
XMBN outb p vss vss sg13_hv_nmos w=2u l=0.45u       ; outb low when p high
.ends lvlshift
