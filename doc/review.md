# Review table

The design review of the plan found R1-R15 (design review of the plan, by reading); a second
review of the plan, also by reading, added two cases (S1, S2). Each is owed a bench, a row or a
test, named here with its status in this revision. "Met" means the named row held at every corner
where the run judges it, in the sign-off run named in the README; figures are schematic unless said.

| id | finding, briefly | bench, row or test | status |
|---|---|---|---|
| R1 | A coil tied to mid-rail carries offset current in iq and testpin | iq and testpin servo the coil's far end to out's DC and print `icoil_ua`; row `iq_coil_residual` (within 1 % of Iq) | built; see the run |
| R2 | mhi too small at the skewed corner with body at vss | mhi is 2 mm in an isolated p-well, sized at ss_skew; headroom runs at ss_skew; `make sweep` (skewed pair cold) not built | headroom at ss_skew built; sweep not built (pending) |
| R3 | Nothing clamps out when hiz or a lost supply cuts 40 mA | hiz writes hiz at +40 and -40 mA peaks, gates ramp through resistors; rows `hiz_over`, `hiz_under`; supply cut at a peak belongs to `make sweep` | built; sweep not built (pending) |
| R4 | Gate and device stress above the card limits | headroom, start and hiz print the power gates' largest Vgs; rows `stress_gate_*`; no clamp yet; all-device stress not printed | partly built (pending) |
| R5 | hiz winds up the core and K; exit shoot-through; leakage | core_amp follows inp on r in hiz; xsense stops in hiz; rows `hiz_leakage`, `hiz_exit_shoot_through`; exit releases every block at once (no ordered release yet) | built; see the run |
| R6 | No bench of power-up, power-down or a missing supply | start (three orders, ramp-down) and absent (each rail missing); bias holds both gates until vdd, vbuf and iref are good; rows `startup`, `startup_shoot_through`, `absent_shoot_through` | built; see the run |
| R7 | A coil in headroom makes the row fail on the bench | headroom has no coil, a 40 mA bench load, drops read at the pins, prints `load_ma` | built |
| R8 | Capacitance-only extraction loses the 40 mA path's metal | pommel.spice carries 0.5 Ohm a segment (1 Ohm a path) as the kit's Rparasitic; the layout script's strap figure is not built | estimate built; layout pending |
| R9 | Shared vss mixes currents into the device currents | pvdd (mhi's drain only) and pvss (mlo, mlor, msns only); every bench reads I(pvdd), I(pvss) | built |
| R10 | The sense current winds node K up over the sink half | the sense current is clamped at ~1.2-1.4 Ix in its source; K has finite transresistance (20 kOhm); drive prints the device current at each zero crossing; xloop prints T | built |
| R11 | Sense device too small for the stretch window | msns = mlo/20, Ix = 22.5 uA, 1:5 test mirror; rows `iq_mismatch`, `iq_mismatch_tight`; xloop prints T (4.4 at tt) | built; see the run |
| R12 | Offset budget of the input pair and sinks | core_amp: pair 300 um^2, sinks 832 um^2, loads 220 um^2; row `offset` (30 seeds) | built; see the run |
| R13 | An NMOS follower cannot lift mhi's gate high enough | buf_hi's output source is an hv PMOS mirror reaching vbuf - 0.2 V; headroom prints `gh_max_v` | built |
| R14 | Gate slew against core slew; supply budget | shoot prints `core_slew_vus` and `gate_slew_vus`; row `supply_current` | printed; the slew ratio is not met (pending) |
| R15 | A ringing local loop still shows a good margin at inn | stab_local opens each buffer's sense of out (Middlebrook injection); rows `local_pm_hi`, `local_pm_lo` at -40, 0, +40 mA; step overshoot not printed | built; overshoot pending |
| S1 | start passes a driver that never starts (coil at vmid = inp) | start sets inp 0.2 V above mid-rail, then 0.2 V below, and counts the driver as started only when the coil holds +20 mA, then -20 mA (+-2 mA); otherwise settle_us = 1000 | fixed |
| S2 | A signed THD error passes a model that reads far too low | rule written into the model bench's pending entry: thd_err_pct = 100*abs(thd_pct/thd_spice_pct - 1), tested with the model too high and too low | model not built yet (pending) |

## Second review of the plan, in this project's words
- S1, start bench: the common set-up ties the coil to mid-rail, the follower's input sits at
  mid-rail, so a driver whose bias never started (or whose supply-good never released the gates)
  leaves out at mid-rail through the coil, and settle time, shoot-through and glitch all read
  perfect. The start bench now asks for +-20 mA (0.2 V off mid-rail) and checks that the coil
  current reaches and holds each.
- S2, model agreement: the locked row bounds thd_err_pct from above only, so a signed error lets a
  model that reads five times too low pass. The model bench is to print the absolute relative error,
  with a test of the model reading high and reading low.
