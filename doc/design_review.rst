..
   ----------------------------------------------------------------------------
   design_review.rst  review findings and the runs that cover them
   ----------------------------------------------------------------------------

pommel-drive design review
==========================

1. Scope
--------

The plan was reviewed before design by three readers, each hunting one kind of
failure (ordinary operation, limits and mode changes, budgets). A second reading
added S1 and S2, and a review of the cross-current loop at large signal added
D1 to D5. A review of the landed design before the other blocks were drawn
added L4 to L8, and a review of the plan for drawing every block, the macro and
the H-bridge added H1 to H5. Every finding is owed a bench, a row or a test.
Status is that of the sign-off run named in the README
(``signoff run signoff/pommel.toml``), with every block simulated from its
extracted layout unless the row says otherwise.

2. Findings
-----------

The table below gives each failing case with its severity, the fix or the reason
for none, and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - R1
     - A coil tied to mid-rail carries offset current in iq and testpin
     - major
     - the coil's far end is servoed to out's DC
     - iq and testpin print ``icoil_ua``; row ``iq_coil_residual``; met
   * - R2
     - mhi too small at the skewed corner with its body at vss
     - major
     - mhi is 2 mm in isolated p-wells, sized at ss_skew
     - headroom at ss_skew; ``make sweep`` at the skewed pair cold: 137.8 mV
       sourcing (met, doc/sweep.md)
   * - R3
     - Nothing clamps out when hiz or a lost supply cuts 40 mA
     - major
     - gates ramp down through resistors in hiz and when a supply goes (mhi's
       at 660 kOhm, so mhi stays on below vss); guard rings round the power
       array in the drawn core
     - rows ``hiz_over``, ``hiz_under``; supply cut at a peak (bench ``cut``)
       in ``make sweep``: 0.352 V under vss worst (ss, 1.62 V, 125 C, bcs),
       met (doc/sweep.md)
   * - R4
     - Gate and device stress above the kit's 3.0 V card limits
     - major
     - power-gate Vgs held by design; a clamp on mlo's gate
     - rows ``stress_gate_*``, met; rows ``stress_all_*`` (every hv device,
       tools/stress.py): missed at ff_cold in hiz (3.93 V, a gate coupled
       under vss), start and absent (3.79 V) and headroom (3.604 V), pending
   * - R5
     - hiz winds up the core and node K; exit shoot-through; leakage
     - major
     - core_amp follows inp in hiz; the loop's average is held through hiz;
       the buffers release the gates about 1 us after the core and the loop
     - rows ``hiz_leakage``, ``hiz_exit_shoot_through``, ``iq_after_hiz``
   * - R6
     - No bench of power-up, power-down or a missing supply
     - major
     - supply-good hold of both gates, released last; the loop's average
       precharged until good; level shifters come up in reset
     - rows ``startup``, ``startup_shoot_through``, ``absent_shoot_through``
   * - R7
     - A coil in headroom makes the row fail on the bench
     - minor
     - no coil, a 40 mA bench load, drops read at the pins
     - headroom prints ``load_ma``
   * - R8
     - Capacitance-only extraction loses the 40 mA path's metal
     - major
     - the layout script prints each strap's resistance; the top carries it
     - ``make layout`` (0.14 ohm sourcing, 0.38 ohm sinking)
   * - R9
     - A shared vss mixes currents into the device currents
     - minor
     - pvdd carries mhi's drain only, pvss mlo, mlor and msns only
     - every bench reads I(pvdd) and I(pvss)
   * - R10
     - The sense current winds node K up over the sink half
     - serious
     - sense current clipped at 2 Ix and averaged over the cycle
     - drive prints the crossing currents; ``xloop`` prints T
   * - R11
     - Sense device too small for the stretch window
     - minor
     - msns is mlo/20, Ix 22.5 uA
     - rows ``iq_mismatch``, ``iq_mismatch_tight``
   * - R12
     - Offset budget of the input pair and sinks
     - major
     - pair and sink areas sized for 3 mV at 3 sigma
     - row ``offset``, 30 seeds
   * - R13
     - An NMOS follower cannot lift mhi's gate high enough
     - major
     - buf_hi's output source is an hv PMOS mirror
     - headroom prints ``gh_max_v``
   * - R14
     - Gate slew against core slew; supply budget
     - minor
     - none needed: buf_hi forces mhi's gate at 17.5-21.8 V/us, the core slews
       r at 1.60-2.34 V/us
     - bench ``slew``, row ``slew_ratio`` (0.086-0.110 against 1/3), met; row
       ``supply_current``
   * - R15
     - A ringing local loop still shows a good margin at inn
     - major
     - each buffer's loop is opened at its sense of out
     - rows ``local_pm_hi``, ``local_pm_lo`` (read at the last falling
       crossing: with a 0.45 pF Miller capacitor and a 20 kOhm zero resistor
       buf_lo's loop at -40 mA keeps 58.0 deg or more where measured; ss_cold
       -40 mA and ff_cold 0 mA find no operating point, pending),
       ``local_overshoot_hi``, ``local_overshoot_lo``
   * - S1
     - start passes a driver that never starts
     - major
     - start asks for +20 mA then -20 mA and checks that each is held
     - row ``startup``
   * - S2
     - A signed THD error passes a model that reads far too low
     - major
     - the model bench prints the absolute relative error
     - row ``model_agreement``; tests of a model reading high and low
       (``tests/test_model.py``)
   * - D1
     - A hold keyed to the sense current latches Iq low after a source half
     - serious
     - no hold keyed to the sense current; the average runs through every
       half cycle
     - row ``iq_after_burst`` (bursts ending in either half)
   * - D2
     - A window tied to nominal Ix never acquires a low part; hiz exit runs a
       high part uncorrected
     - serious
     - the loop stays closed whatever Iq is; the average is held in hiz and
       precharged only at power-up
     - rows ``iq_after_hiz``, ``iq_mismatch``
   * - D3
     - A clip centred on nominal lets the state step by twice its bound
     - serious
     - the clip is on the sense current (0 to 2 Ix) before the average; the
       authority (2.2 uA) is sized from the open-loop spread
     - row ``shoot_after_load``; ``make spread`` gives each block's share of
       the open-loop spread (doc/spread.md: out_core's replicas and sense
       copy first, then buf_hi)
   * - D4
     - A loop that trains only at crossings drifts under continuous drive
     - major
     - the average is taken over the whole cycle
     - ``make record``: over 5 ms of drive K stays within -0.09 to +0.45 uA
       of its quiescent value at every crossing, no drift (doc/record.md)
   * - D5
     - +-1.5 uA at K already puts the crossing over budget at 0.6 mA of Iq
     - major
     - the rule is held on the crossing current itself
     - drive and shoot print the crossings and K; row ``shoot_mismatch``
   * - L4
     - The replica-width fault moves the model's Iq from 0.46 to 1.35 mA, but
       only the transistor row iq catches it
     - minor
     - a row on the model's own operating point
     - row ``model_iq`` (0.2 to 1.0 mA); the fault ``buf_hi_replica_wide``
       now fails it
   * - L5
     - A DC part in the excitation walks node K toward its authority's end
     - major
     - stated in the datasheet (section 6.1) from a recorded run
     - bench ``dcload`` (``signoff/sweep/long.toml``): crossings at most
       1.39 mA at +-2 and +-5 mA at five corners; K inside its authority at
       +-2 mA, at its end at ss_cold with +5 mA
   * - L6
     - A long hiz lets xsense's held average droop, and Iq after the exit rises
     - minor
     - stated in the datasheet (section 6.1) from a recorded run, xsense drawn
     - bench ``hizlong``: Iq 40-60 us after a 20 ms hiz 0.476-0.482 mA at four
       corners (0.454-0.478 before it); the 20 ms run at ss_cold stopped
   * - L7
     - Phase margin 59.5 deg at a crossing (ss, 1.62 V, 125 C, bcs), 55.5 deg
       on the landed design, under the plan's 62 deg
     - major
     - core_amp's zero resistor 6.3 to 12.6 kOhm
     - stab at the crossings (``make sweep``, doc/sweep.md) and row
       ``phase_margin``
   * - L8
     - Files open with a paragraph, not the ruled banner; bias's reasons
       below its devices
     - minor
     - banner and reasons beside the devices in every file touched
     - read, not checked by a tool
   * - H1
     - Once buf_hi and xsense are drawn, a fault patched into their schematic
       never reaches the extraction that the benches simulate
     - major
     - each circuit fault patches the schematic and the block's layout script,
       built by ``make layout``
     - faults ``buf_hi_replica_wide`` (row ``model_iq``) and
       ``test_mirror_ratio`` (row ``test_pin``), every block drawn
   * - H2
     - Extraction renames inner nodes: nodesets and device probes stop; LVS
       of the drawn macro against ``pommel_open`` fails by construction
     - major
     - K's injection read by a deck ammeter between xks and xkb; nodesets give
       expressions only to nets that every netlist names so, a number to the
       rest (passed over where missing); the connectivity cell
       ``pommel_macro`` (loops joined inside, one net a pin, no ideal
       elements), with the straps and buses as deck resistors in series with
       its pins; the benches keep ``pommel_open``
     - drive, shoot and record print K with every block drawn;
       ``tests/test_nodeset.py``; ``signoff/pommel_open.toml``: DRC and LVS of
       the macro clean, row ``macro_drive`` met on its flat extraction at tt,
       ss_hot and ff_cold, and the route fault ``macro_gh_rep_swapped``
       (buf_hi's gh and rep drops on each other's line) caught by LVS
   * - H3
     - bias's node hd served the vdd detector and the gate-release delay: holdg
       fell 38 ns after hold, and hold fed the vdd detector
     - serious
     - the delay on a node of its own (hr); nodesets a set for each supply pair,
       so that Newton finds the cold corners' points
     - rows ``holdg_delay_start`` and ``holdg_delay_hiz`` (at least 0.5 us);
       the README counts the runs that take the transient fallback
   * - H4
     - In the twin, a side that is down is driven by the other through the coil
     - serious
     - one hold for both sides: bridge_hold asks both sides' hiz when the
       register's hiz is set or either side's supply-good is low, and each
       side's vdd is its own pvdd, so that its supply-good watches the rail of
       its power device
     - ``signoff/pommel_bridge.toml``: bhiz (hiz at +-40 mA) and bsupply (side
       B's pvdd late at power-up, cut at +40 and -40 mA) at tt and ff_cold,
       rows ``bridge_hiz_*`` and ``bridge_supply_*``. The coil current is under
       1 mA within 5 us of hold in every case; ``bridge_supply_over`` is missed
       when the cut side sinks (outb 0.5-0.7 V over its dead pvdd for about
       1 us, three tries in doc/failures.md) and the stress rows share the
       single driver's finding; all three are in signoff/pending
   * - H5
     - CI past 2 CPU-hours once every block is drawn and the twin is added
     - major
     - merged fingers in every extraction; a CPU line per configuration; the
       nodesets that cut the transient fallback, with a set for the bridge's
       two sides; the bridge's phase margin on side A only, its mismatch at tt
       (16 seeds), its transistor THD at tt and ss_hot with the model at five
       corners, its modes at two corners, and its hiz and supply benches
       shortened to 45 and 28 us
     - ``.ci/run`` prints each configuration's CPU time; README section 2
