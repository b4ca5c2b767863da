# pommel-drive

A class-AB excitation-coil driver IP on IHP SG13G2 for an inductive position sensor: it drives
+-40 mA into a 10 Ohm + 10 uH sensor coil from a 1.8 V rail (vdd, 1.62-1.98 V), with an NMOS totem
pole of sg13_hv devices driven by replica-biased floating buffers on a 3.0-3.6 V buffer rail (vbuf),
a cross-current loop that holds the quiescent current, and a three-wire serial register on a 1.2 V
rail (vddl) that sets high impedance and a quiescent-current test pin. The floating buffers and the
cross-current loop follow C. A. Lish, "A Class A/B Floating Buffer BiCMOS Power Op-Amp" (IEEE JSSC,
1995), Section II and its Appendix.

This revision is the first cut: every block as transistors (hand-written SPICE in `spice/`), the
register in SystemVerilog, a bench for every transistor row of the specification and for the design
review's findings. Nothing is drawn yet; the model, the register's bench and flow, the planted faults
and the datasheet are not built (see `signoff/pending`).

## Block diagram

```
              vbuf 3.0-3.6 V                                     pvdd = vdd 1.62-1.98 V
 inp ─►┌──────────┐ r (V'0) ┌────────────┐  gh  ┌──────────── out_core ─────────────────┐
 inn ─►│ core_amp ├───┬────►│ buf_hi     ├─────►│ mhi  source follower (isolated well)   │
       └──────────┘   │     │ OTA+summer │◄─rep─┤ mhir replica of mhi, source on r       ├─► out ─ coil ─ vmid
                      │     │ node K (xk)│      │ mlo  common-source sink, source pvss   │
                      │     └─────▲──────┘      │ mlor replica of mlo, msns = mlo/20     │
                      └───────────┼────────────►│ buf_lo OTA+summer, Miller C to out     │
                                  │ xk          └──────────────┬─────────────────────────┘
                            ┌─────┴──────┐        isns         │
                            │ xsense     │◄────────────────────┘
                            │ balance    ├─► itest (Iq/100 when test = 1)
                            └────────────┘
 iref ─► bias ─► 10 uA to each block; hold = hiz or not(vdd, vbuf and iref good)   pvss = vss
 csn sclk sdi rst_n (1.2 V) ─► pommel_reg (d_cosim, Icarus) ─► lvlshift x2 ─► hiz, test
```

## Results

Copied from `spec/table.md` of `signoff run signoff/pommel.toml` on this revision (2026-12-22,
written by signoff; rows and limits are the specification's and the project's). Every figure is from
the schematic: nothing is drawn or extracted yet, so rows marked "(extracted core)" stand on the
schematic until out_core is drawn. The run's verdict was SIGNOFF OPEN: every row it missed stands in
`signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output drop below vdd, sourcing 40 mA DC (extracted core) | at most 300 | 229.46 | mV | ss_skew | 80.059 | 229.46 | met on the schematic |
| Output rise above vss, sinking 40 mA DC (extracted core) | at most 300 | 294.51 | mV | ss_hot | 156.55 | 294.51 | met on the schematic |
| Quiescent totem-pole current, cross-current loop closed | at least 0.2, at most 1 | 0.42507 | mA | ss_cold | 0.42507 | 0.44682 | met on the schematic |
| Quiescent totem-pole current under mismatch, mean +- 3 sigma at each corner | at least 0.2, at most 1 | 0.30566 | mA | ff_cold, 3sigma of 16 samples | 0.30566 | 0.60933 | met on the schematic |
| Input offset, untrimmed, mean +- 3 sigma (schematic mismatch) | at least -6, at most 6 | 2.6016 | mV | tt, 3sigma of 30 samples | -2.452 | 2.6016 | met on the schematic |
| Phase margin, unity-gain follower driving the coil, at -40, 0 and +40 mA | at least 55 | 81.696 | deg | ff_cold iout_ma=40 | 81.696 | 91.92 | met on the schematic |
| Peak of the smaller power-device current, +-40 mA square wave at 20 kHz, 50 ns edges (extracted core) | at most 4 | 14.697 | mA | ss_cold | 5.127 | 14.697 | missed on the schematic |
| Test-pin current against totem-pole current / 100 | at least -10, at most 10 | 0.54582 | % | ff_cold | -0.18978 | 0.54582 | met on the schematic |
| Total quiescent current of vdd and vbuf | at most 2.4 | 1.0165 | mA | tt | 1.0165 | 1.0165 | met on the schematic |
| THD at 100 kHz, 40 mA peak, from the model | at most 0.3 |  | % |  |  |  | not measured (stretch) |
| Quiescent totem-pole current under mismatch, tight window | at least 0.3, at most 0.6 | 0.60933 | mA | ff_cold, 3sigma of 16 samples | 0.30566 | 0.60933 | missed on the schematic (stretch) |
| Smaller coil-current peak, 100 kHz sine asking +-42.4 mA, whole circuit on transistors | at least 40 | 42.108 | mA | tt | 42.108 | 42.108 | met on the schematic |
| Smaller coil-current peak, 100 kHz sine asking +-42.4 mA, every corner | at least 40 | 41.825 | mA | ss_skew | 41.825 | 42.215 | met on the schematic |
| Least current of the more conducting power device over the 100 kHz cycle | at least 0.1 | 0.14105 | mA | ff_cold | 0.14105 | 0.34532 | met on the schematic |
| Phase margin of the cross-current loop, at zero load current | at least 45 | 83.825 | deg | ss_cold | 83.825 | 98.382 | met on the schematic |
| Settling after the last supply reaches 90%, for three supply orders | at most 100 | 6.0682 | us | ss_hot seq=2 | 0 | 6.0682 | met on the schematic |
| Model THD against transistor THD at 100 kHz, 40 mA peak | at most 30 |  | % |  |  |  | not measured |
| Failures of the register's self-checking bench | at most 0 |  |  |  |  |  | not measured |
| Unknown register outputs after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations of the register's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed register, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed register, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Coil current left by the iq bench's servo, under 1% of Iq (design review R1) | at least -4.5, at most 4.5 | 0.001982 | uA | ss_skew | 0.0016216 | 0.001982 | met on the schematic |
| Phase margin of buf_hi's local loop through mhi (design review R15) | at least 45 | 106.52 | deg | ff_cold iout_ma=40 | 106.52 | 180 | met on the schematic |
| Phase margin of buf_lo's local loop through mlo (design review R15) | at least 45 | 85.186 | deg | ff_cold iout_ma=-40 | 85.186 | 180 | met on the schematic |
| Peak of the smaller power-device current over power-up, both input steps and power-down (design review R6) | at most 4 | 10.763 | mA | ss_cold seq=3 | 1.0127 | 10.763 | missed on the schematic |
| Peak of the smaller power-device current with vdd, vbuf or vddl absent (design review R6) | at most 4 | 10.763 | mA | ss_cold miss=3 | 5.7694e-06 | 10.763 | missed on the schematic |
| out's leakage in hiz, out forced from 0 V to vdd (design review R5) | at most 1 | 0.44741 | uA | ss_skew | 0.34489 | 0.44741 | met on the schematic |
| out above vdd when hiz cuts -40 mA (design review R3) | at most 0.5 | -0.32653 | V | ff_cold | -0.67184 | -0.32653 | met on the schematic |
| out below vss when hiz cuts +40 mA (design review R3) | at most 0.5 | 0.38553 | V | ss_cold | 0.11276 | 0.38553 | met on the schematic |
| Peak of the smaller power-device current after leaving hiz (design review R5) | at most 4 | 11.445 | mA | ss_cold | 4.1101 | 11.445 | missed on the schematic |
| Largest gate-source voltage of mhi at 40 mA DC, the kit's 3.0 V card limit (design review R4) | at most 3 | 1.5962 | V | tt | 1.2422 | 1.5962 | met on the schematic |
| Largest gate-source voltage of mlo at 40 mA DC, the kit's 3.0 V card limit (design review R4) | at most 3 | 2.0533 | V | ss_skew | 1.6097 | 2.0533 | met on the schematic |
| Largest gate-source voltage of mhi over power-up and power-down (design review R4) | at most 3 | 1.0078 | V | ss_cold seq=2 | 0.81701 | 1.0078 | met on the schematic |
| Largest gate-source voltage of mlo over power-up and power-down (design review R4) | at most 3 | 1.2727 | V | ss_hot seq=1 | 1.0045 | 1.2727 | met on the schematic |
| Largest gate-source voltage of mhi through the hiz cuts and exit (design review R4) | at most 3 | 1.1689 | V | ss_hot | 0.93402 | 1.1689 | met on the schematic |
| Largest gate-source voltage of mlo through the hiz cuts and exit (design review R4) | at most 3 | 1.9117 | V | ss_hot | 1.2429 | 1.9117 | met on the schematic |

The drive bench at the typical corner (schematic; `make sim`, which writes this plot):

![drive bench, tt](docs/drive.png)

## Commands

- `make sim`: runs the drive bench at the typical corner through `signoff sim` and draws
  `docs/drive.png` (coil current, both device currents, out).
- `make sweep`: runs `signoff/sweep/crossings.toml`, each block's shortest bench once at the corner
  crossings that the five sign-off corners leave out (the skewed rails slow and cold, fast and hot at
  the low rails, passives against transistors, sf and fs), with a supply cut at a 40 mA coil peak
  (`benches/cut.sp`). Its verdict gates nothing; `tools/sweep_record.py` copies the run's table into
  `doc/sweep.md`. The configuration sits under `signoff/sweep/` so that CI never runs it.
- `make test`: the short tests (pytest on `tests/`), then `signoff run` on each configuration in
  `signoff/`, then prints `signoff/pending`. CI runs `.ci/run`, which installs what it needs and
  calls `make test`.

## Tools it needs

- `signoff`, the machine's sign-off command: `signoff run signoff/pommel.toml` judges every row of
  the specification. Its last line is the verdict; only SIGNOFF PASS is signed off. SIGNOFF OPEN
  means that everything that failed stands in `signoff/pending`, as it does in this revision.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its OSDI models), and Icarus Verilog 13 with
  ngspice's d_cosim (`ivlng`) for the register.
- Python 3 with pytest for the short tests, and matplotlib for `make sim`'s plot.

## Layout of the project

- `spice/`: one block a file, with the reason for each size beside the device. Leaf cells:
  `core_amp`, `buf_hi`, `out_core` (with `buf_lo.spice`), `xsense`, `bias`, `lvlshift`; the top
  `pommel.spice` (with `pommel_open`, the same circuit with three loops brought out for the benches
  that open one) and the register's hook-up `reg_cosim.spice`.
- `rtl/pommel_reg.sv`: the register (8-clock frames, applied on csn rising; reset to normal).
- `benches/`: plain ngspice decks, one a bench; `supplies.inc` is the common set-up.
- `signoff/`: `pommel.limits.toml` (the locked limits, copied unchanged), `pommel.toml` (cells,
  benches, the project's rows), `pending`, and `sweep/crossings.toml` for `make sweep`.
- `tools/`: `netlist_rules.py` (the device rules of the specification on the netlists),
  `frame_pwl.py` (writes the register frames the mode benches use), `plot_drive.py`.
- `docs/`: `review.md` (the design review's findings and their benches), `failures.md`.

Notes: the operating point of the whole driver converges only through ngspice's transient fallback
(signoff notes it on each run), run for 60 us (`optran`) so that the slow loops settle; every
sign-off simulation runs with `rshunt = 1e12` as a solver aid.
