# pommel-drive: class-AB excitation-coil driver, IHP SG13G2

## 1. Design

pommel-drive drives the excitation coil of an inductive position sensor with up to +-40 mA from a
1.8 V output rail. It is a unity-gain follower: a folded-cascode core amplifier (core_amp) with a
common-source second stage drives two replica-biased floating buffers, and these drive an NMOS
totem pole of sg13_hv devices (mhi sourcing from pvdd, mlo sinking to pvss). The buffers run from a
3.0-3.6 V rail (vbuf), so mhi's gate can rise above vdd and mhi reaches triode at full current.
Each buffer holds its device's gate at the level its replica (mhir, mlor) needs to carry the
quiescent current, plus the core's demand, so both devices stay on through every crossing and the
stage has no dead band. The floating buffer and its cross-current loop follow C. A. Lish, "A Class
A/B Floating Buffer BiCMOS Power Op-Amp" (IEEE JSSC, 1995), Section II and its Appendix.

A cross-current loop (xsense) trims the quiescent current against mismatch. It senses mlo through
msns (1/20), clips the sense current to 0..2 Ix, averages it over about 140 us and compares the
average with Ix. Its output injects at most +-2.2 uA into node K of the upper buffer. Under a
symmetric excitation the average returns to Ix, so the loop does not wind up over a half cycle.
A three-wire serial register on a 1.2 V rail (vddl) sets high impedance and routes Iq/100 to a
test pin. The bias block releases the amplifier only when vdd, vbuf and the reference current are
good, and releases the buffers' gates last.

```
              vbuf 3.0-3.6 V                                     pvdd = vdd 1.62-1.98 V
 inp ─►┌──────────┐ r       ┌────────────┐  gh  ┌──────────── out_core (drawn) ─────────┐
 inn ─►│ core_amp ├───┬────►│ buf_hi     ├─────►│ mhi  source follower (isolated p-well) │
       └──────────┘   │     │ OTA+summer │◄─rep─┤ mhir replica of mhi                    ├─► out
                      │     │ node K     │      │ mlo  common-source sink                │
                      │     └─────▲──────┘      │ mlor replica of mlo, msns = mlo/20     │
                      └───────────┼────────────►│ buf_lo OTA+summer, Miller C to out     │
                                  │             └──────────────┬─────────────────────────┘
                            ┌─────┴──────┐        isns         │
                            │ xsense     │◄────────────────────┘
                            └────────────┘──► itest (Iq/100 when test = 1)
 iref ─► bias ─► each block; hold until vdd, vbuf and iref are good
 csn sclk sdi rst_n (vddl) ─► pommel_reg ─► lvlshift x2 ─► hiz, test
```

## 2. Pins

The pins of the top cell `pommel` (spice/pommel.spice) are listed below.

| Pin | Type | Direction | Range | Function |
|---|---|---|---|---|
| inp | signal | in | 0.3 V to vdd - 0.3 V | non-inverting input |
| inn | signal | in | as inp | inverting input, tied to out for the follower |
| out | signal | out | 0 to vdd | coil drive, +-40 mA |
| itest | signal | out | 0.5 to 1.5 V | Iq/100 sourced when test = 1, open otherwise |
| iref | bias | in | 10 uA | reference current sunk from a source on vbuf |
| csn | digital | in | 0 to vddl | chip select, active low |
| sclk | digital | in | 0 to vddl | serial clock, sdi sampled on its rising edge |
| sdi | digital | in | 0 to vddl | serial data, MSB first |
| rst_n | digital | in | 0 to vddl | asynchronous reset, active low |
| vdd | power | in | 1.62 to 1.98 V | output rail, bias and supply-good sense |
| pvdd | power | in | vdd | mhi's drains (the 40 mA path) |
| vbuf | power | in | 3.0 to 3.6 V | buffer and core rail |
| vddl | power | in | 1.08 to 1.32 V | register rail |
| vss | ground | | 0 | ground of every block |
| pvss | ground | | 0 | mlo's sources (the 40 mA path) |

## 3. Operating conditions

Every typical figure holds at vdd = 1.8 V, vbuf = 3.3 V, vddl = 1.2 V, 27 C, iref = 10 uA, and a
coil of 10 Ohm + 10 uH from out to a mid-rail at vdd/2 (Q = 0.63 at 100 kHz), driven from a 1 kOhm
source. The limits hold at the corners below, each with the kit's corner models of MOS devices,
resistors and capacitors.

| Corner | MOS | vdd (V) | vbuf (V) | vddl (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|---|---|
| tt | tt | 1.80 | 3.3 | 1.20 | 27 | typical |
| ss_cold | ss | 1.62 | 3.0 | 1.08 | -40 | wcs |
| ss_hot | ss | 1.62 | 3.0 | 1.08 | 125 | wcs |
| ss_skew | ss | 1.98 | 3.0 | 1.08 | 125 | wcs |
| ff_cold | ff | 1.98 | 3.6 | 1.32 | -40 | bcs |

## 4. Electrical characteristics

The figures below come from one sign-off run in CI on a clean clone (RUNNAME). Whole-driver
figures are transistor simulations of the schematic blocks with out_core extracted from its drawn
layout (capacitance only, with the straps' resistance from the layout script put back in the top);
THD, noise and the model's Iq spread come from the Python model, fitted at each corner to block
simulations of the same run.

### 4.1 Summary

The figures that a reader of a floating-buffer power amplifier looks for first are given below,
typical at tt and worst over the five corners.

| Parameter | Conditions | Typ | Worst | Unit | From |
|---|---|---|---|---|---|
SUMMARY

### 4.2 Every row of the sign-off

The table below holds every row of `signoff/pommel.toml` and `signoff/out_core.toml`.

<!-- TABLE: generated by tools/datasheet_table.py, do not edit -->
<!-- TABLE END -->

### 4.3 Model

The model bench (`model`) prints the following at each corner. THD is that of the coil current at
100 kHz and 40 mA peak. Noise is an estimate from .noise of core_amp, buf_hi and out_core as a
follower at rest, because ngspice's devices make no noise in a transient.

| Corner | THD model (%) | THD transistors (%) | Error (%) | THD at 10 kHz, model (%) | Iq, mean +- 3 sigma (mA) | Offset, 3 sigma (mV) | Noise 1 kHz-1 MHz (uV rms) | Noise at 100 kHz (nV/rtHz) | Loop gain at 100 kHz |
|---|---|---|---|---|---|---|---|---|---|
MODEL

The model's THD against amplitude and frequency (`make thd`, doc/thd.md):

![THD against amplitude, model](thd.png)

### 4.4 Curves

The drive bench at tt (`make sim`; schematic blocks, extracted out_core):

![drive waveform](drive.png)

A crossing of the coil current with both device currents, from the same run:

![crossing](crossing.png)

The outer loop gain at tt and three loads (`make sim`, bench stab):

![loop gain](loop.png)

The quiescent current of 16 mismatch samples at tt (`make sim`, bench iq):

![Iq under mismatch](iq.png)

## 5. Register map

The register takes frames of exactly 8 clocks. While csn is low, sdi is sampled on each rising
sclk edge, MSB first. The frame is applied on the rising edge of csn only if exactly 8 clocks came;
a frame of any other length is dropped and the control word is kept. rst_n clears the word to 0.

| Bit | Name | Reset | Function |
|---|---|---|---|
| 0 | hiz | 0 | 1: both power devices off, out high impedance |
| 1 | test | 0 | 1: itest sources Iq/100 |
| 7:2 | reserved | 0 | written bits are dropped, read as 0 |

The register is timed with sclk at 10 MHz and csn as a second clock (rtl/pommel_reg.sdc).

## 6. Modes

| Mode | Entered by | Behaviour |
|---|---|---|
| normal | reset, or a frame with hiz = 0 | follower, Iq held by the cross-current loop |
| high impedance | a frame with hiz = 1 | both gates held low, core and loop held, out free between vss and vdd |
| test | a frame with test = 1 | normal drive, itest sources Iq/100 |
| hold | vdd, vbuf or iref not good | as high impedance; released 2.5-3 us after the last supply is good, gates last |

On leaving high impedance or hold, core_amp and the loop are released first and the buffers'
gates about 1 us later, slew-limited, so neither device overshoots its quiescent current.

## 7. Layout

The output core (out_core) is drawn with the kit's PCells by layout/out_core.py. mhi, mhir, mlo,
mlor and msns are interdigitated with dummies at the array ends; the replicas and the sense device
are placed common-centroid with their parents, mhi and mhir sit in an isolated p-well, and a guard
ring surrounds the power array. buf_lo is placed beside the array. The figures below are printed by
`make layout` on this revision (the kit's worst-case sheet and via values).

| Figure | Value |
|---|---|
| out_core area | 452.1 um x 49.3 um = 0.0223 mm2 |
| pvdd pin to mhi's drains | 72.2 mOhm |
| mhi's sources to the out pin | 69.3 mOhm |
| mlo's drains to the out pin | 196.8 mOhm |
| mlo's sources to the pvss pin | 184.4 mOhm |
| sourcing path in all | 141.5 mOhm |
| sinking path in all | 381.2 mOhm |

The top cell (spice/pommel.spice) carries these strap resistances, because the extraction is of
capacitance only. `signoff run signoff/out_core.toml` checks the drawn core with the kit's DRC and
LVS and simulates its sink device extracted (row mlo's on-resistance above). The rest of the IP
is not drawn; its figures come from the schematic with estimated wire loads.

![out_core layout](out_core.png)

## 8. Verification

CI builds the register image and the drawn core from source, runs the unit tests of the project's
own measurement scripts, and runs `signoff run` on `signoff/pommel.toml` and
`signoff/out_core.toml`. The runs that are too long for CI are make targets whose results are
recorded in doc/, failures included.

| Run | What it covers | Record |
|---|---|---|
| `signoff run signoff/pommel.toml` | every row of section 4.2 at the five corners; mismatch with 16 or 30 fixed seeds; the model; the register's bench, reset test and flow; the planted faults | README, section 2 |
| `signoff run signoff/out_core.toml` | DRC, LVS and the on-resistance of the drawn core; the layout fault | README, section 2 |
| `make sweep` | each block's shortest bench at six corner crossings and a supply cut at a 40 mA peak | doc/sweep.md |
| `make spread` | the open-loop Iq spread with node K held, and each block's share | doc/spread.md |
| `make record` | node K's injection at every crossing over 5 ms of drive | doc/record.md |
| `make thd` | the model's THD against amplitude and frequency, and its spectrum | doc/thd.md |

Four faults are planted as patches to a copy of the design, and the sign-off run must see each
one fail.

| Fault | Slip | Caught by |
|---|---|---|
| sense_strapped_to_out | msns's drain strapped to out in the layout | LVS of out_core |
| buf_hi_replica_wide | buf_hi's replica source drawn ten times too wide | row iq |
| test_mirror_ratio | the test-pin copy drawn at the sense copy's width | row test_pin |
| reg_frame_seven | a frame applied after 7 clocks | row register_bench |

The rows that are not met stand in `signoff/pending` with their figures and reasons.
