# Design failures

Each failure met while building pommel-drive: what failed, its cause, and the fix. Figures come
from the schematic (transistor-level netlists of spice/, the kit's models), in the run named.

## Isolated power device and signoff's LVS
- What: the plan puts mhi (and its replica) in an isolated p-well with body on source. A small
  isolated device (one sg13_hv_nmos, 10/0.45 um, two fingers, in the kit's isolbox PCell with a
  ptap inside) was drawn with klayout.db in a scratch folder and matched with `signoff extract` on a
  scratch configuration. With the isolbox written in the schematic, signoff stops: "Magic can't
  extract the isolbox ... name the project's own netlist as its 'extracted'".
- Cause: signoff extracts with Magic, which has no isolbox device.
- Fix: without the isolbox in the schematic, the same layout matches (the device extracts with its
  body on the source net; the well junctions come out as wiring capacitance only). The isolated
  mhi (2 mm) is kept; the isolbox stays out of the schematics. Its junctions (p-well to deep
  n-well, n-well to substrate) are therefore not simulated: out's clamp above vdd rests on mhi's
  body-drain junction, which the device model does carry.

## The isolbox's diode model stops the operating point
- What: with isolbox elements in out_core and xsense, ngspice's operating point failed at tt
  ("trouble with ...xihi.xdpwdnw"), also in the transient fallback.
- Cause: the kit's dpwdnw diode model inside isolbox.
- Fix: the isolbox elements left the schematics (see above).

## buf_lo: systematic offset from its mirrors
- What: buf_lo standalone, r = out = 0.9 V, tt: gl sat 0.22 V above the replica's gate, about
  26 mV at the input; mlo then carried 3 to 6 times its quiescent current.
- Cause: the NMOS copy that feeds the output's PMOS mirror sits at 2.2 V Vds against its diode's
  0.9 V: +3.6 % of 50 uA, times the 100 kOhm summer.
- Fix: a cascode on that copy (bias from two stacked diodes), and L = 4 um on the mirrors:
  +29 mV at gl (3 mV at the input).

## buf_hi: replica starved while mlo sinks
- What: in drive at tt, mhi's gate ran to 0.15 V over the sink half and came back with a jump at
  the crossing; the more conducting device fell to 2 uA (a dead band), and out rang after it.
- Cause: with I1 = 9 uA, the summer's current (V(rep) - V(gh))/20 kOhm exceeded I1 once the
  buffer pulled the gate 0.18 V under the replica; the replica then turned off and took rep down
  with the gate (positive feedback to the rail).
- Fix: I1 = 20 uA, replica mhi/22.2 (90 um). A first try with a 40 kOhm summer stopped the
  operating point and was dropped.

## Cross-current loop oscillated
- What: drive at tt rang at about 8 MHz over the whole source half; xloop gave T = 8.7 and
  17 deg of phase margin at 13 MHz.
- Cause: the loop's poles (node K, the sense cascode, the mirrors) all sat in the megahertz range,
  with T twice the plan's value.
- Fix: node K gets half of both currents (T = 4.2) through a 500 kOhm / 3 pF low-pass on the sense
  copy's gate (dominant pole ~100 kHz): 94 deg at 0.29 MHz (xloop, tt), and the ringing is gone.

## The sense-current clamp
- What: a first limiter in the source of the 1:1 sense copy lost about 10 % of the copy at 83 % of
  its limit, the quiescent point; a second one, a cascode on the sink, did not limit at all (its
  gate drive grew with the sense current) and pulled mhi's gate to the rail during the sink half.
- Cause: a series limiter works only where the device it limits keeps its gate drive fixed.
- Fix: the limiter feeds the source node shared by the sense diode and its copies, so below the
  clamp the copies are exact and above it the sense current itself stops (msns goes into triode).

## The sense cascode ran out of gate drive
- What: isns sat at 0.73 V with out at 0.91 V (tt), so msns did not copy mlo.
- Cause: body effect on the cascode (source at 0.9 V) needed more gate than the small OTA gives.
- Fix: the cascode in an isolated p-well, 100 um wide.

## Operating point of the whole driver
- What: ngspice's Newton operating point fails on the whole driver at every corner; nodesets do not
  help. Decks whose loops were opened with a 1 MH choke and 1 F then failed or came out unsettled.
- Cause: the supply-good logic of the bias block driving every block's hiz switches (with hold
  held by an ideal source, Newton converges); the transient fallback then converges, but not
  through a 1 MH choke or a 1 F capacitor.
- Fix: `rshunt = 1e12` in the sign-off options, nodesets in the decks, and loop gains by
  Middlebrook injection (a 0 V source or a test current at the opening), with no choke or
  capacitor; the transient fallback is noted by signoff on each such run.
- Then: the fallback's transient runs 10 us by default, and stopped before the cross-current loop's
  100 kHz pole and the supply-good delay had settled: the iq deck's operating point read 1.17 mA
  (the settled value is 0.44 mA), and at ss_cold the xloop bench found the loop saturated (T = 0.009).
- Fix: `optran 1 1 1 100n 60u 0` in the sign-off's start-up lines: the operating point is 0.442 mA
  at tt, and xloop at ss_cold gives T = 7.3 with 84 deg. A first setting with 50 ns steps stopped
  xloop at ff_cold ("timestep too small") in the sign-off run; 100 ns steps run there.

## d_cosim and the register
- What: a reset held low from t = 0 left the register unknown (a frame after it was dropped without
  a sign); `alter` between two AC runs stopped the co-simulation ("mismatched ... input counts").
- Cause: Icarus sees no edge on a level present at t = 0; alter re-creates the circuit.
- Fix: rst_n starts high and falls at 50 ns; the AC benches drive pommel_open, whose register
  outputs the deck holds low (the reset state), with no co-simulation.

## Entering hiz cut the coil current at once
- What: hiz cut +-40 mA in about 100 ns; out flew to 4.5 V above vss after the -40 mA cut (tt).
- Cause: with the buffers' bias off, each gate discharged through its summer resistor and replica.
- Fix: a transmission gate opens the summer in hiz, and each gate discharges through a resistor
  (330 kOhm on mhi, 1.4 MOhm on mlo): the -40 mA cut now decays over about 2 us and out peaks at
  1.32 V (hiz, tt). The +40 mA cut is still fast (out at -0.21 V).

## Blocks: failures met by their designers
- core_amp: phase margin 70 deg at the first cut (second stage raised to 100 uA, nulling resistor
  10.5 kOhm); offset 3 sigma 4.6 mV (sinks 832 um^2, pair 300 um^2, loads at Vov 0.42 V: 2.53 mV
  from 30 seeds at tt); GBW 1.37 MHz at tt against the 2 MHz target, left so, since slew and
  bandwidth move together with the pair's gm/Id (ff_cold slew 2.55 V/us, 20-80 %).
- bias: the iref check tripped anywhere from 2.6 to 5.8 uA with an rhigh resistor (rppd: 3.8 to
  6.3 uA); a switched PMOS hysteresis stopped ngspice ("timestep too small") at ff_cold, replaced
  by a switched NMOS pull-down.
- lvlshift: a 2:1 pull-up imbalance meant to set the power-up state leaned the latch the wrong way
  (a symmetric latch and two 25 fF capacitors set it); a gate-driven pull-down pushed a node to
  3.63 V at ff_cold (source-driven pull-downs).
- pommel_reg: a csn-driven clear of the clock counter left it unknown in Icarus when csn was high
  at t = 0, and Yosys refuses two asynchronous loads on one flop (two toggling flags, one per clock).

## Shoot-through in the square-wave bench
- What: the shoot row missed at every corner: the smaller device peaked at 5.1-14.7 mA (schematic,
  first sign-off run), and drive showed both devices at 5.3 mA at the source-to-sink zero crossing
  (tt).
- Cause: over the source half mlo is off, so the sense current is zero and node K got the whole
  +Ix/2 (0.22 V on mhi's gate through the 20 kOhm summer). The loop's 100 kHz pole carried that
  offset into the next crossing, where mhi still conducted while mlo took over.
- Attempt 1: balance current min(Ix/2, Isns) instead of Ix/2, from an NMOS copy of Isns in series
  with an Ix/2 sink. Shoot fell to 0.44 mA at tt, but the copy's source sat on the sink's drain, so
  the copy read low: Iq fell to 0.25 mA and the more conducting device to 0.073 mA (a dead band).
  Not kept.
- Attempt 2: the limiter moved above the copy (gate at Vgs(Ix/2) + 0.25 V). Its limit was soft and
  above the sense clamp's half, so the balance current beat the sense current once Isns clamped:
  Iq ran away to 7.2 mA (iq, tt). Not kept.
- Fix: the loop's error is now a cycle average taken in current. The sense current, clipped to
  0..2*Ix at the sense diode's common source, flows into a resistor (so the voltage is linear in
  current), passes a 14 MOhm / 9.5 pF low-pass (about 140 us), and a small OTA compares it with Ix
  on a matched resistor. Its 2.2 uA tail bounds the authority at K. A symmetric excitation then
  averages back to Ix, so neither half winds K up: shoot reads 0.59-0.89 mA at the five corners
  (schematic), drive's crossings 0.43-0.63 mA, with K within +-1.6 uA of its quiescent value.
  The filter is precharged to Ix until the supplies are good and held in hiz, so power-up and hiz
  exit start from a known state (startup 0.07 mA, hiz exit 0.64-0.77 mA).

## Authority of the averaging loop after a DC load
- What: with a 3 uA OTA tail, the square wave that followed a 40 mA DC source load peaked at
  2.25 mA at its first crossing (ss_cold), over the 2 mA budget.
- Cause: a DC load drives the average to a clip, so the OTA sits at its full authority until the
  average recovers (milliseconds); the first crossings see that whole offset on mhi's gate.
- Fix: the tail went to 2.2 uA with a wider pair, which keeps the loop gain (T ~ 3). The iq_open
  bench at tt (15 of 16 seeds, on the blocks before core_amp's and buf_lo's last changes) asked for
  -1.8 to +1.6 uA of correction, inside that authority; make spread, which repeats this at every
  corner with each block's share, was not run on this revision.

## Benches of the averaging loop
- What: a behavioural current load written as a B source with a parameter in its expression stopped
  ngspice ("internal check of parse tree failed"); a hiz bench with the coil replaced by 100 pF hung
  in the transient fallback of its operating point for over ten minutes.
- Cause: ngspice does not substitute a .param inside a B source's expression there; with out held by
  100 pF alone, the fallback's start found no settled point.
- Fix: the burst is two SIN sources, the second in opposite phase from the burst's end; the iqhiz and
  iqburst benches keep the coil with the iq bench's servo on its far end.

## Where the circuit changed the plan
- Replicas: mhir is mhi/22.2 at I1 = 20 uA and mlor mlo/50 at 9 uA, not 1/100 at 4.5 uA: each
  replica also carries its summer's current, and must not starve (see buf_hi above).
- buf_hi's and buf_lo's gate drivers are the output of a symmetric OTA (an hv PMOS mirror sources,
  an NMOS mirror sinks) with node K on the gate itself, not a PMOS common-source stage: the PMOS
  mirror reaches vbuf - 0.2 V, which answers design review R13 as well.
- bias takes hiz and gives hold = hiz or not good, which every block's hiz input takes; its ports
  are iref hiz ib_core ib_hi ib_lo ib_x hold good vdd vbuf vss.
- out_core has a port fb, buf_lo's sense of out (a Kelvin line, tied to out at the top), so that
  stab_local can open the lower local loop; xsense has no vdd port (nothing in it uses vdd).
- xsense injects half scale into K (Ix/2 against half the sense current) through a 100 kHz pole,
  and its clamp sits in the sense path's source, not on the copy.

## One transconductor cell for both buffers (first try, undone)
- What: buf_hi and buf_lo hold the same 24-line transconductor. Moved into one cell, buf_ota, the
  circuit was unchanged (drive, iq and shoot at tt gave the same figures), but the whole sign-off run
  lost stab_local at ss_cold, -40 mA: "Transient op failed, timestep too small".
- Cause: the new element order changes ngspice's matrix, and the whole driver's operating point rests
  on the transient fallback (above), which is that fragile.
- Fix: undone; the two copies stay until the operating point converges by Newton.

## buf_lo: sink headroom
- What: the sink drop read 294.5 mV at ss_hot (schematic), over the 260 mV budget.
- Cause: the NMOS diode loads' Vgs (~0.9 V) equalled the PMOS pair's Vsg, so with r at 0.01 V the
  r-side PMOS had 0.08-0.12 V across it, ran in triode, and the buffer's gain there fell to 3-5.
- Fix: loads four times wider (Vgs ~0.7 V), degeneration 8.1 kOhm, the summer in rppd like the
  degeneration (an rhigh summer spread the gain 8.5-20 over corners, which raised the hiz-exit
  current at ss_cold to 16.6 mA), a cascode of 3u/2u (the higher vcn had put +76 mV at gl), a clamp
  on gl at vcn + Vsg (R4) whose drain goes to pc, and a switch that empties da in hiz (the larger da
  charge had pulled gl down and sent out 0.81 V over vdd at ff_cold). Sink drop 233 mV at ss_hot,
  238.9 mV at the worst crossing (sf, 125 C).

## buf_lo: 13 MHz ringing over the sink half
- What: with the wide loads at L = 4 um, out rang at about 13 MHz and up to 0.9 V over the sink half
  of the drive bench at ff_cold (0.13 V at ss_cold), at 5-20 mA of sink current; stab_local at 0 and
  +-40 mA had not shown it.
- Cause: the diode node da carried about 1000 um^2 of gate, a pole near 13 MHz inside the lower
  local loop.
- Fix: the loads at L = 2 um with W halved (same Vgs, a quarter of the gate area): the ringing is
  gone (0.009 V at ff_cold) and the drive's crossings are back to 0.6 mA.

## core_amp: bandwidth for distortion
- What: THD at tt was 0.33 % with a 1.37 MHz core; widening the pair alone reached 3.66 MHz, not 4.4.
- Cause: a mirror gate node of 2 x 220 um^2 at 6 uA made a doublet near 3 MHz; above the nulling
  zero (10.5 kOhm) the loop gain flattened at gm1*Rz, and gain margin at ff_cold fell to 5.7 dB.
- Fix: pair 400u/1u in weak inversion (gm/Id 24), tail 6 uA, Cc 2.2 pF, Rz 6.3 kOhm, loads at
  14.5 uA in 200 um^2, sinks 17.5 uA. A 300u/0.6u pair gave 3.24 mV of offset at 3 sigma (the kit's
  fixed dL mismatch), so the pair stays at L = 1 um.
- Then: stab_local stopped at ff_cold and ss_cold ("Transient op failed, timestep too small") with
  the pair in 30 and 32 fingers; 40 fingers run everywhere. This is the operating point's
  sensitivity to the netlist below, worked round, not removed.

## Operating point: why Newton fails
- What: Newton fails on the whole driver at every corner; gmin stepping ends with "node vdd is nan",
  source stepping stalls at 75.6 % of the supplies.
- Cause: gmin stepping loads every node to ground, which the bias block reads as supplies and iref
  bad (divider taps pulled low, iref copies starved, the release node lifted by 0.25 uA only). hold
  stays high until gmin is near 1e-7 S, where the whole driver leaves hold at once with its loops
  live, and the stepping cannot follow. Source stepping meets the same jump at the detectors'
  release. Newton converges from a nodeset of every node's settled value, so the DC point is sound.
- Tried: nodesets on the bias nodes, a 5 uA release current, gd tied to vbuf through 1 or 30 MOhm,
  divider ladders at a third and a tenth of their resistance, the hysteresis removed, an inverted
  release delay: each still fell back to the transient operating point.
- Fix: none kept. The fallback (60 us) stays; at tt its Iq matches the Newton point started from the
  settled nodeset to 0.004 %. A bias block that Newton can solve needs detectors that read good when
  gmin pulls their taps low, an iref check that survives a starved iref, and the inverted delay.

## out_core layout
- What: the first builds of layout/out_core.py failed DRC on Gat.d and Cnt.f (gate poly starting at
  the active edge), ContBar (ring contacts overlapping at corners), M1.b (Metal1 pads on gate stacks
  near the column ends), M3.f (two wide Metal3 plates 0.6 um apart needed), V3.b1 and V4.b1 (via
  arrays over 3 x 3), Sal.e and Rhi.d (substrate contacts under the resistors' SalBlock), and an
  M3.a that was a short of isns and repl to out (an unclipped Metal3 tooth). LVS split repl (mlor's
  gate bar tied to a column at the array ends only).
- Cause: each was a geometry slip of the script, fixed where it was drawn.
- Fix: gate poly 0.07 um clear of active, ring contacts stopped short of the corners, via1 inside the
  gate bar only, Metal3 plate halves 0.6 um apart, wider spacing for large via arrays, intervals
  clipped to the plate, mlor's drain column run into its gate bar, the substrate strip stopped before
  the resistors. msns's fifth finger ends the lower strip, closed by a dummy on isns, because a drain
  net can have an odd finger count only at a strip end.
- Note: the kit's model counts a resistor bend as ps + 1.08 w, Magic and LVS as ps + 2 w, so the
  folded resistors, sized for LVS, simulate 4-9 % low on the extracted netlist (Rsum 7.7 %, the
  degeneration 8.9 %: about -3 % on buf_lo's gain).

## Supply cut at a coil peak (crossings)
- What: with vdd cut at the +40 mA coil peak, out fell 0.591 V below vss at ss, 1.62 V, 3.0 V,
  125 C with bcs passives (make sweep), against 0.5 V; 0.44 V at ff, 1.62 V, 125 C and 0.38 V at
  sf. An earlier run on older blocks read 0.502 V at the ff case.
- Cause (from a rerun of the case with its waveforms saved): vdd falls under the supply-good
  threshold while the coil still carries 51 mA; hold opens buf_hi's summer and gh discharges through
  its 330 kOhm ramp resistor, falling with out through mhi's gate capacitance. mhi, the only device
  that conducts (mlo's gate follows out down through its drain capacitance, and its drain junction
  carries little at 0.5 V), runs out of gate drive while the coil current decays, so the coil pulls
  out under vss: 0.59 V at 24.5 us with 21 mA still in mhi.
- Fix: the ramp resistor is 660 kOhm (tau ~2 us), so mhi stays on from the collapsing vdd while
  the coil current decays (design review R3: mhi on below vss). The case reads 0.352 V; hiz at tt
  keeps out 0.45 V above vss through the +40 mA cut (0.14 V with 330 kOhm).

## Balance OTA in triode, hot with bcs passives (crossings)
- What: the cross-current loop's gain at zero load fell to 0.24 (ss, 1.62 V, 125 C, bcs) and 0.35
  (ff, 1.62 V, 125 C, bcs), against 1.8 at the sign-off corners' hot ones and 3.4 at tt; with no
  unity-gain crossing xloop printed no phase margin (make sweep).
- Cause: the OTA's PMOS pair takes its inputs at the sense resistor's level, 0.45 V at tt and
  0.29 V hot with bcs rhigh; its 2u/4u diode loads needed 0.79 V there, so the pair's drains sat
  above its sources' reach (Vds 39 mV against a Vdsat of 144 mV).
- Fix: the four loads at 4u/2u (same area, same match): T is 1.0 at that crossing and 1.9-7.2
  elsewhere. What is left is the loop's own spread: T follows Rsen*Rsum/Ut^2 (two rhigh values
  that fall hot and at bcs, and the weak-inversion gm of the OTA and of mhi), so it is least hot with
  bcs passives. xloop now prints 180 deg where |T| stays under 1 at every frequency (no crossover,
  no ringing), as stab_local does.

## Operating point: the fallback stopped at random
- What: after small netlist changes the transient fallback stopped with "timestep too small" at
  a few runs out of hundreds (stab_local at two crossings and one corner, xloop at ff_cold, shoot's
  40 mA DC start at tt), a different few after each change of its step or of the netlist.
- Cause: a plain transient of one such case stopped at the supply-good release with "trouble with
  node vdd" at a step of 1e-19 s; it ran through with pivrel=1e-2, so the stop lay in the solver's
  pivot choice beside vdd's 1 uF bench decoupling, not in the circuit.
- Fix: pivrel=1e-2 for every simulation, the benches' decoupling at 100 nF (the fallback's
  supplies charge in 50 ns), gmin stepping skipped (it only cost time), and stab_local resets
  before its second loop so that both operating points are one computation. Six cases that had
  stopped passed; one crossing still stops (signoff/pending). This is a solver aid, and a run that
  stops is listed by signoff as not measured, never passed.

## One transconductor cell for both buffers (second try)
- What: since the first try the two copies had parted in eight sizes (buf_lo's degeneration at
  8.1 kOhm, its loads at 40u/2u, its cascode and bias diodes) from the sink-headroom and ringing
  fixes above, so one cell, buf_ota, takes those sizes as parameters, each buffer giving its own
  with the reasons. Its first run stopped every deck at once: ".nodeset syntax error" on
  v(xdut.xo.xhi.db), a node that the nodeset files named and the new netlist no longer had.
- Cause: ngspice passes over a nodeset of a missing node only when its value is a number, and
  these values are expressions in nodeset_u. tools/netlist_rules.py could not read `l={ll}` either.
- Fix: the lines of buf_hi's old inner nodes were taken out of both nodeset files and `make
  nodeset` was run on the new netlist; netlist_rules.py evaluates a parameter length at the cell's
  default and at every instance's value. Signoff's LVS of out_core matches with buf_ota in its
  schematic. headroom at the five corners and iq at tt gave the same figures to five digits as
  before, shoot at tt the same within 0.4 % (0.343 against 0.344 mA after a sinking DC load),
  and stab_local at the five corners found every operating point. Since out_core is simulated
  from its layout, only buf_hi's netlist changed in the whole-driver runs. In the whole spec run
  that followed, every row ran at every corner; shoot's worst moved from 1.027 to 1.032 mA
  (ss_cold) and the stretch row's 3 sigma from 0.665 to 0.658 mA (ff_cold).

## Stress of every hv device (design review R4)
- What: tools/stress.py, after headroom, start, absent and hiz, found hv devices above the plan's
  3.6 V. In hiz at ff_cold buf_hi's output PMOS XMpo carries 3.93 V (Vds and Vgd: gh 0.33 V under
  vss while its gate pd sits at vbuf, 48.1 us, just after the hiz exit, when out falls 1 V in
  17 ns as mlo's gate overshoots), and buf_lo's summer switch XMsp 3.81 V Vgs (its source sm
  0.21 V under vss while hiz holds its gate at vbuf, 33 us, where the bench's coil pulls out from
  0.9 V to 0 V). The same events give 3.62 V at tt and 3.29-3.35 V at the slow corners. In
  start at ff_cold (orders 1 and 3) buf_lo's hiz inverter carries 3.79 V: its output hizb kicks
  0.19 V above vbuf as holdg rises at the power-down, when vdd falls under its threshold; absent
  gives the same with vddl absent, and 3.77 V on xsense's sense copy XMpf with vdd absent. In
  headroom at ff_cold core_amp's hiz inverter XMIP carries 3.604 V: hold dips 3.9 mV under vss
  at the load's reversal, as out falls 1.1 V in 10 ns.
- Cause: nodes held only by a ramp resistor or a small logic gate are pushed past a rail by fast
  edges (of out, or of the hold line), while the device's other terminal sits at the other rail,
  and vbuf is at 3.6 V at ff_cold.
- Fix: the headroom row is met (below). The other three rows still miss; see the next two notes.

## Stress at ff_cold: the bench leaves 0.2 mV above each rail
- What: with every node of the hiz run at ff_cold saved and every hv device listed (not only the
  worst), 40 device terminals pass 3.6 V, from six separate events. Besides the three named above:
  xsense's node s kicked 0.32 V above vbuf at the hiz entry (XMpf, 3.92 V, 23.4 us), node K (xk,
  tied to gh through 1 kOhm) 0.31 V under vss at the exit (xsense's XMpo, 3.91 V), the bias
  block's ge kicked 0.31 V above vbuf as hold rises (XMd2n, 3.91 V), buf_hi's summer node sm
  0.25 V under vss at 43 us (XMsp, 3.85 V), buf_lo's repl 0.10 V under vss at 37 us (XMpi,
  3.70 V), and every inverter on hold or holdg kicked 20-40 mV past a rail at each edge.
- Cause: vbuf is 3.6 V at ff_cold and reaches the pins through the bench's 0.5 Ohm, so a node
  that passes a rail by more than about 0.2 mV puts a device whose other terminal sits at the
  opposite rail over 3.6 V. Every switching edge of hv logic on vbuf kicks its output past the
  rail through the gate-drain capacitance, by C dV/dt times the driver's resistance, so the rows
  for start, absent and hiz cannot be met by stiffer drivers alone.
- Fix: not found. A cascode PMOS with its gate on vss between each buffer's output PMOS and its
  gate node (buf_ota's XMpo, tried on a copy of the hiz run at ff_cold, not committed) keeps both
  output PMOSes under 3.6 V (buf_hi's 3.93 V and buf_lo's 3.81 V are gone; under_v 0.447 to
  0.495 V under, exit current 0.681 to 0.693 mA), but the row moves only from 3.93 to 3.92 V
  because xsense's XMpf is next. It was not carried into out_core's layout.

## Headroom stress: the hold line carried the core's input switch
- What: in headroom at ff_cold hold dipped 3.6 mV under vss at the load's reversal (20 us) and
  put 3.604 V on every inverter on hold (core_amp's XMIP first).
- Cause: XMAP, the core's PMOS input switch, had its gate on the shared hold line, and its channel
  (20 x 0.4 um, on while inn is high) coupled inn's 1.1 V fall in 10 ns into hold. With XMAP's
  gate tied to vss in a copy of the run the dip was gone. A hold pull-down four times wider cut
  it to 1 mV only. With the dip gone, the hiz inverters' outputs in core_amp, buf_hi and buf_lo
  were kicked 0.6-1.2 mV over vbuf by the switches on their outputs (XMAN in the core, XMsn in the
  buffers).
- Fix: core_amp drives its switches from its own wide inverters (hizl for XMAP and XMBN, 40 um
  pull-down; XMIP 20 um), and the buffers' XMi1 goes from 2 to 8 um (buf_lo's in out_core's
  layout; DRC and LVS pass). Headroom's stress: ff_cold 3.604 to 3.59999 V, tt 3.29999 V after;
  drops unchanged at ff_cold (80.06 and 118.53 mV). The ff_cold margin is 10 uV, held only by the
  bench's 0.5 Ohm on vbuf. In start at ff_cold the worst moves from buf_lo's hiz inverter
  (3.786 V) to xsense's XMpf at power-up (3.768 V, still over), and the core's new select
  inverter XMLN sees 3.656 V as hizb is kicked above vbuf at power-down. iq, shoot, drive and stab at tt and ff_cold meet their rows. The
  mismatch rows moved because the draws fall on other devices now that core_amp has two more
  (iq_mismatch_tight at ff_cold 0.626 mA against 0.658 before).

## The local loops' phase margin was read at the wrong crossing
- What: stab_local read each buffer loop's margin where its gain first crossed 1. With the outer
  loop closed the gain rises through 1 (the outer loop holds out at low frequency) and falls
  through it again above ten megahertz: at tt and +40 mA buf_hi's loop read 112.5 deg at 4.9 MHz,
  where the phase was +67 deg, and has 61.7 deg at its falling crossing (15.3 MHz). Read there,
  buf_lo's loop at -40 mA has 39.4 deg at tt, 39.9 at ss_cold, 43.5 at ss_skew and 31.3 at
  ff_cold (closed-loop peak 1.66 at 15 MHz at tt), under the row's 45 deg, while its
  small-step overshoot stays at 0.5-10 %.
- Cause: the measure took the first crossing, and the continuous phase passes 180 deg near
  10 MHz in buf_lo's loop, so 180 - |phase| gave a negative margin there.
- Fix: the margin is read at the last falling crossing with the phase taken back into -180..180
  deg. The misses of local_pm_lo stand in signoff/pending; the overshoot rows hold the ringing.

## Slew ratio: the figures compared were not slews
- What: shoot's core_slew_vus and gate_slew_vus (8.5 and 8.1 V/us at tt) are the fastest
  movements of r and gh over the square wave. Both peak at an edge's start, where r takes the
  input's step through the Miller capacitor and gh follows it; buf_hi's input then sees about
  0.18 V, a fifth of what its full output current needs, so the gate was never at its limit.
- Cause: a maximum of dv/dt is not a slew rate.
- Fix: the slew bench forces buf_hi's whole output current into mhi's gate through its sense
  line, fall and rise, and steps inp as shoot does; it compares r's slew from 40 to 80 % of its
  step with the slower gate edge. The ratio is 0.086-0.110 at the five corners (gate 17.5-21.8
  V/us, core 1.60-2.34 V/us), so no circuit change was made.

## Register flow: power grid, clock trees and hold
- What: at 30 % utilisation the stock flow stopped at power-grid generation (PDN-0185).
- Cause: the block is far smaller than the platform's TopMetal1 strap pitch.
- Fix: die 120 x 120 um with an 85 um core.
- What: clock-tree synthesis put 419 delay buffers on csn, and placement then failed (DPL-0036).
- Cause: the tool followed csn into the enable logic, took it for clock gates and balanced it.
- Fix: trees on the nets sclk and csn only (`-clk_nets`).
- What: hiz and test missed hold by 0.34 ns with an output minimum delay of 0.
- Fix: no hold check on these outputs, since no flop captures them (rtl/pommel_reg.sdc says why).
- What: the shift register missed hold by 0.30 ns at the fast corner and the flow's repair did not
  see it.
- Cause: csn reaches those flops' data pins through their enable muxes, so the timer counts the
  nets as clock nets, which the resizer never buffers for hold.
- Fix: hold margin 0.1 ns (setup keeps 0.5 ns); the fast corner's hold slack is 0.10 ns.

## Model: fits and the driven loop state
- What: the loop deck's gain read 0.014. Cause: node K tied to ground put 1 kOhm from gh to ground.
  Fix: K left on its own node.
- What: with mlo off the stage sweep read -25 to -50 uA of sink current. Cause: the replica's bias
  and summer current on r reached out through the r-out source. Fix: output current = I(Vo) - I(Vd).
- What: equation fits of mhi and mlo erred 6-13 % rms in ln I (10-13 % in weak inversion), too
  coarse for crossover distortion. Fix: the block's own sweep, interpolated monotone in ln I.
- What: at ff_cold the model read 0.87 % THD against 0.060 % with the loop at the end of its
  authority. Cause: under drive the sense average is Iclip/2 plus small crossing terms, and the
  result hung on a 0.4 % detail of the fit. Fix: the driven state is the loop law at Iclip/2
  (error 7.5 %).
- What: the Iq spread's low end went negative at ff_cold. Cause: each sample's xsense current was
  added outside the tanh and held the nominal part's own offset. Fix: each sample's offset is taken
  at the sense input, relative to the nominal part.
- What: the core-gain fit over 1 Hz-100 MHz erred 0.44 rms in log. Fix: three poles and one zero
  over 100 Hz-20 MHz (0.015-0.054).
- What: xsense's reference resistor written at a tenth or ten times was not caught as a fault.
  Cause: node K's authority absorbs it. Fix: the planted fault is buf_hi's replica source width.
- What: a missing vector is only a warning in ngspice, with exit 0. Fix: the bench also fails on
  "is not available".
- What: .noise stops under KLU. Fix: the model's loop deck uses the sparse solver.
- What: the THD record came out short of two periods. Fix: written from 38 us.

## make spread: stops at the supply-good release
- What: the open-loop spread's reruns stopped ("no iq_ma"): first because ngspice ran with a
  relative start-up folder, then because the operating point of iq_open (K held) failed at random on
  a few samples, and with a power-up instead, because the transient stopped ("timestep too small,
  trouble with node vdd") at the moment the supply-good delay releases hold (9.9 us at ff_cold,
  11.3 us at tt), on about one run in a hundred.
- Cause: not found. The same run passes with a finer maximum step, without rshunt, or with the
  default pivot threshold, so it is numerical and moves with the step and the matrix order.
- Fix: iq_open powers up from 0 V (Newton always solves that start); tools/spread.py reruns a
  stopped transient at a 20 ns step, then also without rshunt and pivrel, and counts the reruns in
  doc/spread.md.

## buf_lo's local loop under 45 deg at -40 mA
- What: read at its last falling crossing, buf_lo's loop at -40 mA kept 31.3 deg at ff_cold,
  39.4 at tt, 39.9 at ss_cold, 43.5 at ss_skew and 55.6 at ss_hot (closed-loop peak of out
  against the injection 1.66 at 15.6 MHz at tt). The reading was checked first. The injection
  sits in the sense line, which ends on XMa's gate, so out's few hundred ohms at 19 MHz stand
  against a gate of some hundred kilohms and the voltage injection is exact. With r held (1 F
  to ground) buf_lo's own loop keeps 52.7 deg at 17.1 MHz at tt. The outer path through buf_lo's
  r input, with fb held, crosses 1 near 10.5 MHz at +150 deg and is unstable alone, so the
  measured loop has a right-half-plane pole pair and its gain rises through 1 and peaks at
  +11.7 dB near 10 MHz. The falling crossing is still the one that decides the ringing: its
  39.4 deg matches the closed-loop peak, and the outer loop's remaining gain there costs the
  13 deg between the two readings.
- Cause: the 0.15 pF Miller capacitor leaves the crossing at 19-30 MHz, where the phase of
  buf_ota's mirrors and of the outer path is already spent.
- Tries, on the extracted core with its netlist edited, AC at -40 mA: a larger Miller capacitor
  alone (0.3 and 0.45 pF) gave 40.3 and 41.1 deg at tt, since the crossing falls toward the
  outer path's band; a zero resistor alone (10, 30 kOhm) gave 41.9 and 45.7 deg at tt and at
  ff_cold 40.8-41.1 deg (30-60 kOhm), 38.8 at 100 kOhm; buf_ota's PMOS mirror at L = 2 um gave
  29.9 deg at ff_cold (the crossing rose); 0.3 pF with 10-40 kOhm gave 47.3-48.9 deg at ff_cold;
  0.45 pF with 15, 20 and 30 kOhm gave 54.4, 55.5 and 52.9 deg at ff_cold.
- Fix: the Miller capacitor is 30 x 10 um (~0.45 pF) in series with a 20 kOhm rppd zero
  resistor (XRz, gl to cz), so its zero (about 18 MHz) adds lead at the crossing. Both are drawn
  in out_core (DRC and LVS clean, 0.0232 mm^2) and `make nodeset` was rerun for the new node.
  At -40 mA the loop now keeps 60.5 deg at tt, 58.0 at ff_cold, 68.8 at ss_hot and 64.0 at
  ss_skew, with small-step overshoot 1.3-11.4 %; at 0 mA it keeps 95-110 deg. stab, headroom
  and iq at tt and ff_cold met every row but the two already pending at ff_cold
  (stress_all_headroom 3.6045 V, iq_mismatch_tight 0.627 mA); phase_margin 72.4 deg worst, iq
  0.461 and 0.472 mA. These ran before `make nodeset`. shoot's peak after a sourcing DC load rose at tt from 0.75 to 1.31 mA (1.43 mA at ff_cold,
  limit 4). drive at tt and ff_cold (42.26 mA worst) and hiz at ff_cold met every row but
  stress_all_hiz, already pending (3.923 V).
- Still open: stab_local's operating point is no longer found at ss_cold -40 mA and ff_cold
  0 mA. Source stepping fails and the transient fallback stops with "timestep too small"
  (after `make nodeset`; before it, ff_cold -40 mA and all of ss_cold failed). The same deck
  with every iout_ma line set to the run's load reaches its operating point directly (95.3 deg
  at ff_cold 0 mA). A small deck shows that ngspice evaluates a parameter that depends on
  iout_ma with its last definition, as the element lines do, so the nodesets do take the run's
  load; the difference is in the fallback's path, which moves with the netlist (see "Operating
  point: the fallback stopped at random"). The rows stand in signoff/pending.

## Stress at ff_cold: hv logic on reduced rails (three tries)
- What: after the bias block's node split the three stress rows still stand at 3.923 V (hiz),
  3.768 V (start) and 3.768 V (absent) at ff_cold. A listing of every hv device over 3.6 V in the
  hiz run at ff_cold (all nodes saved, signoff sim on this revision) gave 361 separate events:
  about 300 sub-ns kicks of 20-100 mV past a rail on the output of every hv inverter and on the
  gates it drives, at each edge of hold, holdg, good and the shifters, and a few analog nodes
  driven past a rail for microseconds in hiz while the bench moves out (gh and xk 0.29 V under
  vss, buf_lo's gl, sm and repl 0.17-0.31 V under, xsense's common source s 0.32 V over vbuf when
  hold switches its bias off).
- Cause: at ff_cold vbuf is 3.6 V, so any device with one terminal on a rail and another on a
  node that swings the full rail sits at 3.6 V less the 0.2 mV that the bench's 0.5 Ohm leaves.
  Full-swing logic puts every inverter there, so any kick fails the row; a stiffer driver makes
  the kick smaller but never zero.
- Try 1 (a scratch copy, not committed): every hv inverter's pull-up sourced from a rail
  vlh = vbuf - 0.35 V and its pull-down from vll = 0.35 V, both ideal, so that no logic node
  rests on a rail; and a PMOS cascode with its gate on vss under the four PMOS that drive the
  nodes pulled under vss (buf_ota's XMpo, buf_lo's XMpi, xsense's XMpo and XMpf). hiz at ff_cold
  3.923 to 3.734 V (361 events to 4, the worst buf_hi's XMpi as rep dips 0.13 V under vss at the
  exit); start order 1 at ff_cold 3.768 to 3.611 V (core_amp's XM11 as r passes vbuf by 11 mV at
  power-up, and the release delay's XMcw at power-down).
- Try 2: the same rails from diode-connected hv devices (100u/1u, 2 uA each from ideal sources,
  2 pF of cmim). hiz at ff_cold 3.6146 V (buf_lo's XMnbc, its node pc 15 mV under vss for 7 us
  while the bench pulls out to 0 V in hiz, then 3.604 V on the release delay's gd and 3.602 V on
  xsense's vref); start order 1 at ff_cold stopped at 17 us ("timestep too small") where the vdd
  detector trips.
- Try 3: the rails' currents from iref copies in bias, the NOR and the latch keepers back on
  vss. The diodes sit at 0.59 V (vll) and vbuf - 0.66 V (vlh) at ff_cold, and at 0.37-0.65 V and
  0.39-0.73 V over the corners (2 uA, measured). With a logic low at 0.59 V every NMOS switch with
  its source on vss half conducts: the release delay's XMdr outran its 0.25 uA charge, good
  never rose and hiz was never left. The same at tt with seq 1 ran with no device over 3.6 V.
- Fix: not found in this revision. The three tries show that the class yields to logic whose
  levels stay 0.3-0.4 V inside the rails (no kick then reaches a rail) with cascodes under the
  few PMOS that drive nodes pulled past a rail, but the rails need a low-voltage shunt reference
  at about 0.35 V from each rail; a diode of the kit's hv devices sits too far in, and the
  switches that must stay off (XMdr, the buffers' XMhd, buf_ota's XMhs and XMphs) then need
  full-swing gates of their own. The rows stay in signoff/pending with the landed figures.
  absent was not run in these tries; its worst event is start's at power-up.

## Outer loop phase margin at ss, 1.62 V, 125 C, bcs
- What: stab at the crossing ss, 1.62 V, 125 C, bcs passives, -40 mA gave 55.5 deg on this
  revision (59.5 deg in doc/sweep.md, which ran before buf_lo's Miller zero), 0.5 deg over the
  row and under the plan's 62 deg.
- Cause: with bcs passives core_amp's 6.3 kOhm zero resistor sits low, so its lead comes too late
  for the crossing at 3.35 MHz.
- Tries (schematic blocks, extracted out_core, -40 mA): Rz 4.7 kOhm 52.6 deg; 8.4 kOhm 59.3;
  10.5 kOhm 62.8; Cc 2.65 pF 62.9 deg but the crossing falls to 2.85 MHz; 2.65 pF with 8.4 kOhm
  66.8 deg at 2.90 MHz.
- Fix: XRZ 24 to 40 um (10.5 kOhm), which keeps the crossing (3.48 MHz there). Later, with every
  block drawn and 0.5 pF on buf_hi's gh, the crossing read 60.3 deg (make sweep), so XRZ went to
  48 um (12.6 kOhm, drawn with five bends: with three, the longer row broke Cnt.b at the ring):
  63.6 deg at ss_hot_bcs and 64.8 at ff_hot_low at -40 mA, 65.6 deg or more at the other crossings,
  66.4 or more at the five corners, gain margin 13.7 dB at ff_cold, +40 mA. The figures that follow
  are those of the 10.5 kOhm step. At -40 mA it gives
  84.0 deg at tt, 72.1 at ss_hot, 85.4 at ss_skew, 86.7 at ss_cold, 85.6 at ff_cold (8.5 MHz,
  gain margin 18 dB at 50 MHz), and at the crossings 95.6 (ss_cold_skew), 63.8 (ff_hot_low),
  83.8 (sf), 84.2 (fs); ss_hot_bcs and ff_hot_low at 0 and +40 mA 77.5-87.3 deg.

## Drawn blocks: failures met by their designers
- xsense: XCf as one 80 x 80 um cmim failed MIM.g, since the kit allows 5625 um^2 per MIM; it is
  two MIMs in parallel, which LVS merges by area. A Metal5 sheet over the resistor field failed
  Slt.c.M5 (Metal5 over 30 um wide needs slits); the bottom plates now join through a narrow
  strip. A first LVS joined vf and cg, whose Metal3 columns from the two top plates stood at one
  x; each exit has its own column now.
- lvlshift: the first extraction read level_err_mv 542 at ss_hot and a 16.2 ns delay, since the
  p and q tracks were neighbours and outb ran beside p (14 and 11 fF of coupling as Miller
  capacitance on the weak latch); a fixed track order with a supply track between p and q and
  0.6 um round them gave 13.8 ns. The two MIMs' Metal5 plates (q and vss) touched and their
  TopMetal1 plates broke TM1.b; they are 7 um apart now.
- buf_hi: junction columns of port nets that sit in one row only were 0.3 um squares (M3.d);
  each is at least 0.5 um tall now.
- Whole driver: with xsense extracted every run stopped on ".nodeset syntax error", since the
  generated nodesets gave expressions to nodes inside the kit's resistor and capacitor
  subcircuits, which an extraction does not have. tools/nodeset.py now writes expressions only
  for the top's nets (and out_core's gl and repl), and every node inside a block as a number,
  which ngspice passes over where missing.
- absent: the holdg delay's measure finds no fall of hold with a supply absent, and signoff
  then leaves every row of the bench unmeasured; start.sp measures it only when no supply is
  absent.

## Every block extracted: three rows moved
- What: the first whole-driver run with every block simulated from its extraction (signoff run
  signoff/pommel.toml, before the fixes below) missed local_pm_hi (44.3 deg at ss_cold, +40 mA,
  from 54.3 on the schematic blocks) and stress_all_headroom (3.6025 V at ff_cold, met before by
  10 uV), and took 124 CPU-minutes, 105 of its 251 runs through the transient fallback.
- Cause: buf_hi's drawn mirrors and output strip carry about 100 fF of wiring on each of da, db
  and pd, which lowers the poles that the local loop through mhi sees. In core_amp the hold line's
  track ran beside g2 (27 fF), so g2's fall at the load reversal pulled hold 2.5 mV under vss; in
  xsense the test track ran beside pdn and in buf_hi the hiz track beside gh. The nodesets came
  from tt alone, and at the cold corners and under load Newton failed from them.
- Fix: 0.5 pF of cmim on gh in buf_hi (drawn): local_pm_hi 49.5 deg worst, and the outer loop
  69.4 deg worst (1 pF gave 52.7 and 53.2 local but 61.6 outer at ff_cold, +40 mA). The logic lines
  of core_amp, xsense and buf_hi keep to the end of their channels (draw.track_order), and holdg's
  pull-down in bias is 12 um: stress_all_headroom 3.59991 V at ff_cold. The nodesets hold a set
  for each supply pair (tt, ss_cold shared with ss_hot, ss_skew, ff_cold), chosen by an .if on the
  deck's supplies: 14 fallbacks of 251 and 85 CPU-minutes in the next whole run.
- Still open: the stretch row iq_mismatch_tight reads 0.66 mA at ff_cold (3 sigma of 16 samples;
  0.59 mA before the blocks were extracted). The mismatch draws fall on other devices once the
  netlists are extractions, so the same 16 seeds give other samples; no circuit change was made
  for it, and a stretch row gates nothing.

## make spread: the power-up stops at the supply-good release (mended)
- What: iq_open's power-up from 0 V still stopped at random at the supply-good release on this
  revision (4 of 16 samples at ff_cold, "trouble with node vdd").
- Cause: not found in the circuit; the stop moves with the sample and the step.
- Fix: with the nodesets a set for each supply pair, Newton finds iq_open's operating point with
  node K held, so the bench starts from it and reads Iq over 5-10 us; make spread then ran every
  sample at five corners with no rerun (doc/spread.md).

## The assembled macro: four routes off their columns, a fault that could not build
- What: in the first drawing of layout/pommel_open.py the routes to buf_lo's hiz, ib, vbuf and fb
  ports landed 0.4 um beside their junction columns, so those four ports of out_core were left
  open and the holdg and ib_lo routes were joined through one of buf_lo's inner nets. The route fault,
  built with `make layout` like the circuit faults, failed to build, which signoff counts as no
  catch.
- Cause: the columns' x were taken from the block's own coordinates, where out_core sits 0.4 um
  further right than in the macro. `signoff extract` runs the match first and refuses a layout
  that does not match, so a layout fault can never reach a merged extraction.
- Fix: the columns at their macro coordinates; a metal-only connectivity check of the macro's
  labels, run while drawing (outside the project), found the four before signoff's LVS, which then
  matched at the first run. The route fault builds with `make gds`, as out_core's does, and LVS
  catches it.

## CI: a fault's build lost a file of the kit's PCell library
- What: in the first CI run with the macro, the build of the fault buf_hi_replica_wide stopped in
  KLayout with "No such file or directory: /tmp/SVaricap_code_pre.py", which signoff counts as no
  catch, so pommel.toml ended SIGNOFF FAIL.
- Cause: the kit's PCell library writes each preprocessed module under a fixed name in the
  temporary folder, loads it and deletes it. signoff builds its faults side by side, and with the
  macro each `make layout` starts one KLayout run more, so two runs met on the same file.
- Fix: the Makefile gives each KLayout run a temporary folder of its own (TMPDIR from mktemp -d,
  removed after the run).

## Bridge: a side's pvdd cut while it sinks (three tries)
- What: bsupply case 2 cuts side B's pvdd to 0 V in 1 us at the coil's +40 mA peak, while side B
  sinks that current. Hold comes 0.4 us into the cut and the coil current is under 1 mA within
  5 us of it, but outb rises 0.525 V (tt) and 0.684 V (ff_cold) above the dead pvdd_b for about
  1 us, against the plan's 0.5 V (at 13.4 us and 23.4 us alike; 0.359 V at ss_hot).
- Cause: in hold, buf_lo ramps mlo's gate down through 1.4 MOhm (tau about 1 us, design review
  R3), so side B's mlo lets go of the coil's decaying current before it has gone, and the rest
  flows from outb through mhi's body diode into pvdd_b, which is already near 0 V. The coil's
  16 nJ needs about 0.8 us to leave at the 1 V that the rails allow across it.
- Try 1: the ramp resistor at 4.2 MOhm (tau about 3 us), drawn in out_core and extracted (LVS
  matched): 0.303 V at tt and 0.422 V at ff_cold, met. But the single driver's hiz leakage, read
  1-3 us after the bench steps out from 0 V to vdd, rose to 2.57 uA at ss_hot and 18.7 uA at
  ss_skew against its 1 uA row: out's step kicks gl up through the Miller capacitor and the slow
  ramp holds mlo on while it decays. Undone.
- Try 2: 2.8 MOhm (tau about 2 us; a scratch copy, the extracted resistor doubled by hand):
  0.334 V at tt and 0.474 V at ff_cold, met, and the hiz leakage 1.16 uA at ss_hot and 4.84 uA
  at ss_skew, missed. Not taken.
- Try 3: hold at the very start of the cut (a scratch copy of the bench writing hiz at 13.4 us,
  as pvdd_b starts to fall), to bound what a faster cut detector could give: 0.388 V at tt, but
  0.517 V at ff_cold, still missed.
- Fix: not found in this revision. A single resistor ramp can't both hold mlo on for the coil's
  microsecond and clamp gl within a microsecond of a step on out; the way on is a discharge with
  two slopes (the soft ramp, then a firm pull-down once mlo is off, which needs a hold delayed by
  about 2 us in bias and a second switch in buf_lo). The row bridge_supply_over stays in
  signoff/pending with the landed figures.

## Bridge: leaving hiz, both outs jump to pvdd
- What: in bhiz, leaving hiz gives a smaller-device peak of 4.1 mA at tt and 8.8 mA at ff_cold,
  against 0.87-0.97 mA for a single driver (its row hiz_exit_shoot_through, 4 mA). No coil current
  flows.
- Cause: in hiz both outs float together, tied through the coil, and leak down to about 0.18 V.
  Each core then sees its out far below its input and saturates; when the gates are released
  2.4 us later both mhi turn on hard and both outs reach pvdd together, and side B, whose target
  is low, pulls its out down with mlo while its mhi is still on. A single driver's out is held near
  its target by the coil's far end, so it starts its release close to it.
- Fix: none in this revision; the plan sets no row on it, the datasheet gives the figure and
  signoff/pending lists the finding. A
  common-mode hold in hiz would draw current from the outs, which the hiz leakage forbids; a core
  that follows its input while the gates are held would remove the saturation.

## CI past two CPU-hours with the bridge
- What: the first clean-clone CI with the bridge took 134 CPU-minutes (27 minutes on 8 cores):
  pommel.toml 5494 s, the bridge 2073 s, against the two hours that a two-core machine allows.
- Cause: most benches hook the register up through d_cosim only to hold it idle, and with an
  event-driven element in the circuit ngspice solves each operating point twice; where Newton
  fails, each of the two takes the 60 us transient fallback. The bridge's phase margin at +-40 mA
  (ten runs) and a late power-up that began from an operating point with one rail down spent
  most of the bridge's time there. The model bench's bridge run at tt also runs twice, once for
  its row and once for the buf_hi_replica_wide fault.
- Fix: the benches whose register stays idle (drive, headroom, iq, offset, stab, shoot, iqburst
  and the bridge's but bhiz) tie hiz_l and test_l low instead. A signoff sim of stab at +40 mA
  at tt took 27 s of wall time against 82 s, with the same phase margin to 4 digits, and one of
  drive 29 s against 34 s (42.24996 mA against 42.25001). The late power-up starts from 0 V on
  every rail, which also mended a stop of its fallback at sf.

## Crossings: buf_hi's local loop at ss_cold_skew
- What: `make sweep` on this revision reads 44.2 deg for buf_hi's local loop at ss_cold_skew
  (ss, 1.98 V, -40 C), +40 mA, against the row's 45 deg; the last crossings run read 45.2 deg.
- Cause: not traced. Between the two runs the macro was drawn, and gh's route load fell from an
  estimated 50-100 fF to the drawn 3.9 fF; buf_hi's XCgh (0.5 pF on gh) is there for this very
  loop, so less capacitance on gh is the likely cause.
- Fix: none yet; the crossing is listed in signoff/pending. The five sign-off corners keep 48.98
  deg at least (row local_pm_hi).
