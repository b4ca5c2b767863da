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

RESULTS_TABLE

## Commands

- `make sim`: runs the drive bench at the typical corner through `signoff sim` and draws
  `docs/drive.png` (coil current, both device currents, out).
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
  benches, the project's rows), `pending`.
- `tools/`: `netlist_rules.py` (the device rules of the specification on the netlists),
  `frame_pwl.py` (writes the register frames the mode benches use), `plot_drive.py`.
- `docs/`: `review.md` (the design review's findings and their benches), `failures.md`.

Notes: the operating point of the whole driver converges only through ngspice's transient fallback
(signoff notes it on each run); every sign-off simulation runs with `rshunt = 1e12` as a solver aid.
