# pommel-drive

pommel-drive is a class-AB excitation-coil driver IP on IHP SG13G2 for an inductive position sensor.
It drives +-40 mA into a 10 Ohm + 10 uH sensor coil from a 1.8 V output rail (vdd, 1.62-1.98 V).
The output stage is an NMOS totem pole of sg13_hv devices, each driven by a replica-biased floating
buffer on a 3.0-3.6 V buffer rail (vbuf). A cross-current loop holds the quiescent current, and a
three-wire serial register on a 1.2 V rail (vddl) sets high impedance and a quiescent-current test
pin. The floating buffers and the cross-current loop follow C. A. Lish, "A Class A/B Floating Buffer
BiCMOS Power Op-Amp" (IEEE JSSC, 1995), Section II and its Appendix.

The cross-current loop works on a cycle average. The sense current (mlo/20) is clipped to 0..2 Ix,
turned into a voltage on a resistor, low-passed at about 140 us and compared with Ix by a small OTA
whose tail bounds its authority at node K to +-2.2 uA. Under a symmetric excitation the average
returns to Ix, so no half cycle winds the loop up before the next crossing. The average is
precharged to Ix until the supplies are good and held through hiz.

## 1. Block diagram

```
              vbuf 3.0-3.6 V                                     pvdd = vdd 1.62-1.98 V
 inp ─►┌──────────┐ r (V'0) ┌────────────┐  gh  ┌──────────── out_core (drawn) ─────────┐
 inn ─►│ core_amp ├───┬────►│ buf_hi     ├─────►│ mhi  source follower (isolated wells)  │
       └──────────┘   │     │ OTA+summer │◄─rep─┤ mhir replica of mhi, source on r       ├─► out ─ coil ─ vmid
                      │     │ node K (xk)│      │ mlo  common-source sink, source pvss   │
                      │     └─────▲──────┘      │ mlor replica of mlo, msns = mlo/20     │
                      └───────────┼────────────►│ buf_lo OTA+summer, Miller C to out     │
                                  │ xk          └──────────────┬─────────────────────────┘
                            ┌─────┴──────┐        isns         │
                            │ xsense     │◄────────────────────┘
                            │ clip, 140us│
                            │ average,OTA├─► itest (Iq/100 when test = 1)
                            └────────────┘
 iref ─► bias ─► 10 uA to each block; hold = hiz or not(vdd, vbuf and iref good), holdg = hold
                 released ~1 us later (the buffers' gates last)
 csn sclk sdi rst_n (1.2 V) ─► pommel_reg (d_cosim, Icarus) ─► lvlshift x2 ─► hiz, test
```

## 2. Results

The table is copied from `spec/table.md` of `signoff run signoff/pommel.toml` in CI on a clean
clone (2026-12-23, written by signoff; rows and limits are the specification's and the project's). Every
whole-driver figure comes from the schematic blocks with out_core extracted from its drawn layout
(`make layout`, capacitance only, with the straps' resistance from the layout script in the top);
signoff's "on the schematic" refers to the schematic blocks. The verdict was SIGNOFF OPEN: what is
not met or not built stands in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| Output drop below vdd, sourcing 40 mA DC (extracted core) | at most 300 | 199.57 | mV | ss_skew | 80.015 | 199.57 | met on the schematic | schematic blocks, extracted out_core |
| Output rise above vss, sinking 40 mA DC (extracted core) | at most 300 | 202.62 | mV | ss_hot | 118.53 | 202.62 | met on the schematic | schematic blocks, extracted out_core |
| Quiescent totem-pole current, cross-current loop closed | at least 0.2, at most 1 | 0.45066 | mA | ss_cold | 0.45066 | 0.47181 | met on the schematic | schematic blocks, extracted out_core |
| Quiescent totem-pole current under mismatch, mean +- 3 sigma at each corner | at least 0.2, at most 1 | 0.32177 | mA | ff_cold, 3sigma of 16 samples | 0.32177 | 0.66514 | met on the schematic | schematic blocks, extracted out_core |
| Input offset, untrimmed, mean +- 3 sigma (schematic mismatch) | at least -6, at most 6 | -2.4652 | mV | tt, 3sigma of 30 samples | -2.4652 | 2.4437 | met on the schematic | schematic blocks, extracted out_core |
| Phase margin, unity-gain follower driving the coil, at -40, 0 and +40 mA | at least 55 | 67.481 | deg | ss_hot iout_ma=-40 | 67.481 | 88.415 | met on the schematic | schematic blocks, extracted out_core |
| Peak of the smaller power-device current, +-40 mA square wave at 20 kHz, 50 ns edges (extracted core) | at most 4 | 1.0265 | mA | ss_cold | 0.56093 | 1.0265 | met on the schematic | schematic blocks, extracted out_core |
| Test-pin current against totem-pole current / 100 | at least -10, at most 10 | 0.57815 | % | ff_cold | -0.11732 | 0.57815 | met on the schematic | schematic blocks, extracted out_core |
| Total quiescent current of vdd and vbuf | at most 2.4 | 1.0539 | mA | tt | 1.0539 | 1.0539 | met on the schematic | schematic blocks, extracted out_core |
| THD at 100 kHz, 40 mA peak, from the model | at most 0.3 |  | % |  |  |  | not measured (stretch) |  |
| Quiescent totem-pole current under mismatch, tight window | at least 0.3, at most 0.6 | 0.66514 | mA | ff_cold, 3sigma of 16 samples | 0.32177 | 0.66514 | missed on the schematic (stretch) | schematic blocks, extracted out_core |
| Smaller coil-current peak, 100 kHz sine asking +-42.4 mA, whole circuit on transistors | at least 40 | 42.261 | mA | tt | 42.261 | 42.261 | met on the schematic | schematic blocks, extracted out_core |
| Smaller coil-current peak, 100 kHz sine asking +-42.4 mA, every corner | at least 40 | 42.178 | mA | ss_skew | 42.178 | 42.289 | met on the schematic | schematic blocks, extracted out_core |
| Least current of the more conducting power device over the 100 kHz cycle | at least 0.1 | 0.33307 | mA | ss_hot | 0.33307 | 0.58619 | met on the schematic | schematic blocks, extracted out_core |
| Phase margin of the cross-current loop, at zero load current | at least 45 | 93.98 | deg | ss_cold | 93.98 | 111.03 | met on the schematic | schematic blocks, extracted out_core |
| Settling after the last supply reaches 90%, for three supply orders | at most 100 | 6.009 | us | ss_skew seq=2 | 0 | 6.009 | met on the schematic | schematic blocks, extracted out_core |
| Model THD against transistor THD at 100 kHz, 40 mA peak | at most 30 |  | % |  |  |  | not measured |  |
| Failures of the register's self-checking bench | at most 0 |  |  |  |  |  | not measured |  |
| Unknown register outputs after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |  |
| Routing violations of the register's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |  |
| Worst setup slack of the routed register, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |  |
| Worst hold slack of the routed register, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |  |
| Coil current left by the iq bench's servo, under 1% of Iq (design review R1) | at least -4.5, at most 4.5 | 0.0019819 | uA | ff_cold | 0.00081076 | 0.0019819 | met on the schematic | schematic blocks, extracted out_core |
| Phase margin of buf_hi's local loop through mhi (design review R15) | at least 45 | 109.78 | deg | ff_cold iout_ma=40 | 109.78 | 180 | met on the schematic | schematic blocks, extracted out_core |
| Phase margin of buf_lo's local loop through mlo (design review R15) | at least 45 | 80.453 | deg | ff_cold iout_ma=-40 | 80.453 | 180 | met on the schematic | schematic blocks, extracted out_core |
| Peak of the smaller power-device current over power-up, both input steps and power-down (design review R6) | at most 4 | 0.18644 | mA | ff_cold seq=2 | 0.059002 | 0.18644 | met on the schematic | schematic blocks, extracted out_core |
| Peak of the smaller power-device current with vdd, vbuf or vddl absent (design review R6) | at most 4 | 0.15854 | mA | ff_cold miss=3 | 1.0037e-05 | 0.15854 | met on the schematic | schematic blocks, extracted out_core |
| out's leakage in hiz, out forced from 0 V to vdd (design review R5) | at most 1 | 0.61026 | uA | ff_cold | 0.40729 | 0.61026 | met on the schematic | schematic blocks, extracted out_core |
| out above vdd when hiz cuts -40 mA (design review R3) | at most 0.5 | -0.72463 | V | ss_hot | -0.89758 | -0.72463 | met on the schematic | schematic blocks, extracted out_core |
| out below vss when hiz cuts +40 mA (design review R3) | at most 0.5 | -0.43707 | V | ss_hot | -0.55499 | -0.43707 | met on the schematic | schematic blocks, extracted out_core |
| Peak of the smaller power-device current after leaving hiz (design review R5) | at most 4 | 0.95566 | mA | ss_cold | 0.64384 | 0.95566 | met on the schematic | schematic blocks, extracted out_core |
| Largest gate-source voltage of mhi at 40 mA DC, the kit's 3.0 V card limit (design review R4) | at most 3 | 1.5049 | V | ss_hot | 1.1668 | 1.5049 | met on the schematic | schematic blocks, extracted out_core |
| Largest gate-source voltage of mlo at 40 mA DC, the kit's 3.0 V card limit (design review R4) | at most 3 | 2.4756 | V | ss_skew | 1.912 | 2.4756 | met on the schematic | schematic blocks, extracted out_core |
| Largest gate-source voltage of mhi over power-up and power-down (design review R4) | at most 3 | 0.97264 | V | ss_cold seq=2 | 0.81639 | 0.97264 | met on the schematic | schematic blocks, extracted out_core |
| Largest gate-source voltage of mlo over power-up and power-down (design review R4) | at most 3 | 1.3366 | V | ss_skew seq=3 | 1.0071 | 1.3366 | met on the schematic | schematic blocks, extracted out_core |
| Largest gate-source voltage of mhi through the hiz cuts and exit (design review R4) | at most 3 | 1.1544 | V | ss_hot | 0.93313 | 1.1544 | met on the schematic | schematic blocks, extracted out_core |
| Largest gate-source voltage of mlo through the hiz cuts and exit (design review R4) | at most 3 | 1.8392 | V | ss_hot | 1.2406 | 1.8392 | met on the schematic | schematic blocks, extracted out_core |
| Peak of the smaller power-device current when the square wave follows a 40 mA DC load of either sign (design review D3) | at most 4 | 1.7462 | mA | ss_cold pre=1 | 0.16268 | 1.7462 | met on the schematic | schematic blocks, extracted out_core |
| Peak of the smaller power-device current under mismatch, mean + 3 sigma at tt (design review D5) | at most 4 | 0.97798 | mA | tt, 3sigma of 16 samples | 0.1906 | 0.97798 | met on the schematic | schematic blocks, extracted out_core |
| Quiescent totem-pole current 60-80 us after a 40 mA burst ending in either half (design review D1) | at least 0.2, at most 1 | 0.4475 | mA | ss_hot end=-1 | 0.4475 | 0.47387 | met on the schematic | schematic blocks, extracted out_core |
| Quiescent totem-pole current 40-60 us after leaving hiz (design review D2) | at least 0.2, at most 1 | 0.45825 | mA | ss_cold | 0.45825 | 0.47644 | met on the schematic | schematic blocks, extracted out_core |

The drawn core alone (`signoff run signoff/out_core.toml`, extracted out_core, same run):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mlo's on-resistance at 40 mA, buf_lo driving it fully on (260 mV at 40 mA) | at most 6.5 | 4.9053 | Ohm | ss_hot | 3.312 | 4.9053 | met |

The drive bench at the typical corner (`make sim`, which writes this plot; schematic blocks,
extracted out_core):

![drive bench, tt](doc/drive.png)

The drawn core (`make doc/out_core.png`):

![out_core](doc/out_core.png)

## 3. Commands

| command | what it does |
|---|---|
| `make test` | installs pytest, numpy and matplotlib from Debian's packages where missing, runs the short tests (pytest on `tests/`), builds the register's image and the drawn core, runs `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. CI runs `.ci/run`, which calls it. |
| `make sim` | the drive bench at the typical corner through `signoff sim`, and `doc/drive.png` from its waveforms |
| `make layout` | `build/gds/out_core.gds` from `layout/out_core.py`, printing each 40 mA strap's resistance and the area |
| `make reg` | the register's two Icarus benches (`tools/regbench.py`): the frame bench against its reference model, and the reset test |
| `make regflow` | the register through the stock OpenROAD flow to a routed block, timed at the slow and fast corners with a 5% derate (`tools/regflow.py`, run folder `build/regflow`) |
| `make sweep` | the corner crossings (`signoff/sweep/crossings.toml`), recorded in `doc/sweep.md`; outside CI |
| `make spread` | the open-loop quiescent spread and each block's share (`tools/spread.py`), in `doc/spread.md`; outside CI |
| `make thd` | the model bench at the typical corner, then the model's THD against amplitude and frequency and its spectrum to the 40th harmonic (`model/record.py`), in `doc/thd.md` and `doc/thd.png`; outside CI |
| `make record` | 5 ms of drive, node K's injection at every crossing (`tools/record.py`), in `doc/record.md`; outside CI |
| `make nodeset` | the driver's node voltages at tt at -40, 0 and +40 mA (bench `nodes`), written as the benches' starting guesses (`tools/nodeset.py`); outside CI, rerun after a circuit change |

## 4. Tools it needs

- `signoff`, the machine's sign-off command: `signoff run signoff/pommel.toml` judges every row of
  the specification and the project's rows, `signoff run signoff/out_core.toml` the drawn core's
  DRC, LVS and on-resistance. The last line is the verdict, and only SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, as it does here.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its OSDI models), Icarus Verilog 13 with
  ngspice's d_cosim (`ivlng`) for the register, and KLayout with the kit's PCells for the layout.
- Yosys (with its built-in `read_slang`) and OpenROAD, through the stock OpenROAD-flow-scripts for
  ihp-sg13g2 in `$FLOW_HOME`, for the register's flow.
- Python 3 (Debian's `/usr/bin/python3`) with pytest, numpy and matplotlib, which `make` installs
  from Debian's packages when they are missing.
- The model also imports scipy (Debian's python3-scipy) and python-control (`control` from PyPI,
  0.10.2), which `make deps` installs with the others.

## 5. Layout of the project

- `spice/`: one block a file, with the reason for each size beside the device. Leaf cells:
  `core_amp`, `buf_hi`, `out_core` (with `buf_lo.spice`), `xsense`, `bias`, `lvlshift`, and
  `buf_ota`, the transconductor of both buffers, whose differing sizes each buffer gives as
  parameters with their reasons; the top
  `pommel.spice` (with `pommel_open`, the same circuit with three loops brought out) and the
  register's hook-up `reg_cosim.spice`.
- `layout/out_core.py`: the drawn output core (klayout.db with the kit's PCells).
- `rtl/pommel_reg.sv`: the register (8-clock frames, applied on csn rising; reset to normal), and
  `rtl/pommel_reg.sdc`, its timing at a 10 MHz sclk.
- `benches/`: plain ngspice decks, one a bench; `supplies.inc` is the common set-up. The register's
  Icarus benches are `reg_tb.sv` (with its reference model `reg_model.sv`) and `reg_reset_tb.sv`.
- `signoff/`: `pommel.limits.toml` (the locked limits, copied unchanged), `pommel.toml`,
  `out_core.toml`, `pending`; `sweep/` holds the configurations that run outside CI.
- `model/`: the Python model (`pommel_model.py`), its THD measurement (`spectrum.py`), the command
  bench `model` (`bench.py`) with its block decks in `model/decks/`, and `record.py` for `make thd`.
- `tools/`: `regbench.py` and `regflow.py` (the register's bench and flow commands),
  `netlist_rules.py`, `frame_pwl.py` (register frames for the mode benches),
  `stress.py` (the largest |Vgs|, |Vgd| and |Vds| of every hv device, after headroom, start,
  absent and hiz), `overshoot.py` (the buffer loops' small-step overshoot, after stab_local),
  `merge_fingers.py` (the extracted core's parallel fingers as one device each), `nodeset.py`,
  `spread.py`, `record.py`, `sweep_record.py`, `plot_drive.py`, `plot_layout.py`.
- `doc/`: `design_review.rst` (the review's findings and what covers them), `failures.md`, and the
  generated records and plots.

Every deck starts the operating point from the driver's own node voltages at tt, at rest and at
40 mA of either sign (`benches/nodeset_pommel.inc` and `benches/nodeset_open.inc`, generated by
`make nodeset` with `tools/nodeset.py`). Where Newton still fails from there (at the cold corners
and under load, where the guess is further off), the point comes from ngspice's transient fallback,
run for 60 us (`optran`), because Newton's homotopies meet the bias block's supply-good release as
a jump (doc/failures.md). Every sign-off simulation runs with `rshunt = 1e12` and `pivrel = 1e-2`
as solver aids (signoff/pommel.toml says why).

CI (`.ci/run` on a clean clone) took 9 minutes 25 seconds on 8 cores, with
64 CPU-minutes in all (user 3792 s, system 33 s, measured by `/usr/bin/time` round `.ci/run`, with
the long record running beside it on one core), within the 2 hours of CPU that a two-core machine
allows. Of its 246 whole-driver runs, 154 found their operating point by Newton from the
generated starting guesses and 92 through the transient fallback.
