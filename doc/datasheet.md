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

The figures below come from the CI run on a clean clone at 72ae8a5 (2026-12-24), with every
analog block simulated from its extracted layout (capacitance only, parallel fingers merged, the
routes' capacitance of the drawn macro, and the straps' and buses' resistance from the layout
scripts put back in the top); section 4.3's model table is
from the whole run just before it (4555038, core_amp's zero resistor then 10.5 kOhm). THD, noise and the model's Iq come from the Python
model, fitted at each corner to block simulations of the same run.

### 4.1 Summary

The figures that a reader of a floating-buffer power amplifier looks for first are given below,
typical at tt and worst over the five corners.

| Parameter | Conditions | Typ | Worst | Unit | From |
|---|---|---|---|---|---|
| Quiescent current of vdd and vbuf | no load | 1.055 | | mA | extracted layout |
| Totem-pole quiescent current | loop closed | 0.460 | 0.450 to 0.471 | mA | extracted layout |
| Totem-pole quiescent current, mismatch | mean +- 3 sigma, 16 seeds a corner | 0.306 to 0.607 | 0.277 to 0.663 | mA | extracted layout |
| Coil current | 100 kHz sine asking +-42.4 mA, smaller peak | 42.25 | 42.15 | mA | extracted layout |
| Drop from vdd at 40 mA sourced | DC load | 86 | 220 | mV | extracted layout |
| Rise above vss at 40 mA sunk | DC load | 163 | 230 | mV | extracted layout |
| Unity-gain frequency of the follower loop | 0 mA | 5.34 | 2.76 (ss_hot, -40 mA) | MHz | extracted layout |
| Phase margin | -40, 0, +40 mA | 79.5 to 91.4 | 69.1 (ss_cold, +40 mA) | deg | extracted layout |
| Slew of the core output r | input step | 1.86 | 1.48 (ss_hot) | V/us | extracted layout |
| Input offset | mean +- 3 sigma, 30 seeds at tt | -1.84 to 1.89 | | mV | extracted layout |
| THD of the coil current | 100 kHz, 40 mA peak | 0.099 | 0.210 (ss_skew) | % | transistors (model 0.109 and 0.228) |
| Shoot-through, smaller device peak | +-40 mA square wave, 20 kHz, continuous excitation (the first edges after a start from rest read higher) | 0.53 | 0.94 (ss_cold) | mA | extracted layout |
| Output noise, 1 kHz to 1 MHz | at rest | 35.8 | 50.5 (ss_skew) | uV rms | model, estimate from .noise |
| Bridge mode: coil current | 20 Ohm + 20 uH, 100 kHz, +-42.3 mA asked, smaller peak | 42.27 | 42.19 | mA | extracted layout, bridge_hold's schematic |
| Bridge mode: THD of the coil current | 100 kHz, 40 mA peak | 0.090 | 0.184 (ss_hot; transistors at tt and ss_hot only) | % | the same (model 0.093, worst 0.190 at ss_skew) |
| Area of the macro | 499.9 x 198.8 um, every block placed and routed | 0.0994 | | mm2 | layout |

### 4.2 Every row of the sign-off

The table below holds every row of `signoff/pommel.toml`, of the macro's configuration and of each
block's; the bridge's rows are in section 8.3.

<!-- TABLE: generated by tools/datasheet_table.py, do not edit -->

Figures from `signoff run in CI on a clean clone at 72ae8a5, 2026-12-24`. Min and max are over the corners, the loads and mismatch samples (mean +- 3 sigma) that each row names; typical is the tt corner. Limit and status are signoff's.

| Parameter | Min | Typ | Max | Limit | Unit | Status | From |
|---|---|---|---|---|---|---|---|
| Output drop below vdd, sourcing 40 mA DC (extracted core) | 80.06 | 86.47 | 219.6 | at most 300 | mV | met | extracted layout, every block |
| Output rise above vss, sinking 40 mA DC (extracted core) | 130.4 | 163.2 | 229.6 | at most 300 | mV | met | extracted layout, every block |
| Quiescent totem-pole current, cross-current loop closed | 0.4503 | 0.4603 | 0.4713 | at least 0.2, at most 1 | mA | met | extracted layout, every block |
| Quiescent totem-pole current under mismatch, mean +- 3 sigma at each corner | 0.2773 | 0.3061 to 0.6072 | 0.6628 | at least 0.2, at most 1 | mA | met | extracted layout, every block |
| Input offset, untrimmed, mean +- 3 sigma (schematic mismatch) | -1.843 | -1.843 to 1.889 | 1.889 | at least -6, at most 6 | mV | met | extracted layout, every block |
| Phase margin, unity-gain follower driving the coil, at -40, 0 and +40 mA | 69.1 | 79.5 to 91.36 | 94.27 | at least 55 | deg | met | extracted layout, every block |
| Peak of the smaller power-device current, +-40 mA square wave at 20 kHz, 50 ns edges (extracted core) | 0.5296 | 0.5296 | 0.9363 | at most 4 | mA | met | extracted layout, every block |
| Test-pin current against totem-pole current / 100 | -0.2307 | 0.1687 | 0.3012 | at least -10, at most 10 | % | met | extracted layout, every block |
| Total quiescent current of vdd and vbuf | 1.055 | 1.055 | 1.055 | at most 2.4 | mA | met | extracted layout, every block |
| THD at 100 kHz, 40 mA peak, from the model | 0.06374 | 0.1087 | 0.2285 | at most 0.3 | % | met (stretch) | model, fitted to the blocks as signed off |
| Quiescent totem-pole current under mismatch, tight window | 0.2773 | 0.3061 to 0.6072 | 0.6628 | at least 0.3, at most 0.6 | mA | missed (stretch) | extracted layout, every block |
| Smaller coil-current peak, 100 kHz sine asking +-42.4 mA, whole circuit on transistors | 42.25 | 42.25 | 42.25 | at least 40 | mA | met | extracted layout, every block |
| Smaller coil-current peak, 100 kHz sine asking +-42.4 mA, every corner | 42.15 | 42.25 | 42.28 | at least 40 | mA | met | extracted layout, every block |
| Least current of the more conducting power device over the 100 kHz cycle | 0.3126 | 0.4279 | 0.5574 | at least 0.1 | mA | met | extracted layout, every block |
| Phase margin of the cross-current loop, at zero load current | 93.94 | 101.9 | 111.3 | at least 45 | deg | met | extracted layout, every block |
| Settling after the last supply reaches 90%, for three supply orders | 0 | 0 to 8.727 | 9.95 | at most 100 | us | met | extracted layout, every block |
| Model THD against transistor THD at 100 kHz, 40 mA peak | 4.313 | 9.245 | 9.245 | at most 30 | % | met | model, fitted to the blocks as signed off |
| Failures of the register's self-checking bench | 0 | 0 | 0 | at most 0 |  | met | RTL in Icarus |
| Unknown register outputs after reset, in Icarus | 0 | 0 | 0 | at most 0 |  | met | RTL in Icarus |
| Routing violations of the register's stock OpenROAD flow | 0 | 0 | 0 | at most 0 |  | met | routed register (OpenROAD) |
| Worst setup slack of the routed register, slow and fast corners, 5% derate | 29.38 | 29.38 | 29.38 | at least 0 | ns | met | routed register (OpenROAD) |
| Worst hold slack of the routed register, slow and fast corners, 5% derate | 0.1 | 0.1 | 0.1 | at least 0 | ns | met | routed register (OpenROAD) |
| Coil current left by the iq bench's servo, under 1% of Iq (design review R1) | 0.0008108 | 0.0009009 | 0.0009909 | at least -4.5, at most 4.5 | uA | met | extracted layout, every block |
| Phase margin of buf_hi's local loop through mhi (design review R15) | 48.98 | 58.08 to 180 | 180 | at least 45 | deg | met | extracted layout, every block |
| Phase margin of buf_lo's local loop through mlo (design review R15) | 55.87 | 60.64 to 180 | 180 | at least 45 | deg | met | extracted layout, every block |
| Overshoot of buf_hi's local loop after a 5 mV step in its sense line (design review R15) | 0.006919 | 0.006919 to 0.87 | 18.97 | at most 25 | % | met | extracted layout, every block |
| Overshoot of buf_lo's local loop after a 5 mV step in its sense line (design review R15) | 0 | 0 to 0.5605 | 4.157 | at most 25 | % | met | extracted layout, every block |
| Core slew on r against the slew that buf_hi forces on mhi's gate (design review R14) | 0.0918 | 0.1012 | 0.1172 | at most 0.333 |  | met | extracted layout, every block |
| Peak of the smaller power-device current over power-up, both input steps and power-down (design review R6) | 0.05992 | 0.08434 to 0.1765 | 0.4026 | at most 4 | mA | met | extracted layout, every block |
| Peak of the smaller power-device current with vdd, vbuf or vddl absent (design review R6) | 1.102e-05 | 8.398e-05 to 0.08433 | 0.1148 | at most 4 | mA | met | extracted layout, every block |
| out's leakage in hiz, out forced from 0 V to vdd (design review R5) | 0.3744 | 0.4981 | 0.694 | at most 1 | uA | met | extracted layout, every block |
| out above vdd when hiz cuts -40 mA (design review R3) | -0.9461 | -0.8319 | -0.7677 | at most 0.5 | V | met | extracted layout, every block |
| out below vss when hiz cuts +40 mA (design review R3) | -0.6562 | -0.5493 | -0.5233 | at most 0.5 | V | met | extracted layout, every block |
| Peak of the smaller power-device current after leaving hiz (design review R5) | 0.8434 | 0.8434 | 0.9735 | at most 4 | mA | met | extracted layout, every block |
| Largest gate-source voltage of mhi at 40 mA DC, the kit's 3.0 V card limit (design review R4) | 1.235 | 1.589 | 1.589 | at most 3 | V | met | extracted layout, every block |
| Largest gate-source voltage of mlo at 40 mA DC, the kit's 3.0 V card limit (design review R4) | 1.988 | 2.302 | 2.512 | at most 3 | V | met | extracted layout, every block |
| Largest gate-source voltage of mhi over power-up and power-down (design review R4) | 1.201 | 1.558 to 1.558 | 1.658 | at most 3 | V | met | extracted layout, every block |
| Largest gate-source voltage of mlo over power-up and power-down (design review R4) | 1.018 | 1.142 to 1.184 | 1.344 | at most 3 | V | met | extracted layout, every block |
| Largest gate-source voltage of mhi through the hiz cuts and exit (design review R4) | 0.9324 | 1.029 | 1.166 | at most 3 | V | met | extracted layout, every block |
| Largest gate-source voltage of mlo through the hiz cuts and exit (design review R4) | 1.409 | 1.764 | 2.278 | at most 3 | V | met | extracted layout, every block |
| Largest gate-source voltage of mhi with vdd, vbuf or vddl absent (design review R4) | 2.548e-09 | 1.509e-05 to 1.558 | 1.658 | at most 3 | V | met | extracted layout, every block |
| Largest gate-source voltage of mlo with vdd, vbuf or vddl absent (design review R4) | 0.06451 | 0.07092 to 1.184 | 1.344 | at most 3 | V | met | extracted layout, every block |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any hv device at 40 mA DC (design review R4) | 3.004 | 3.321 | 3.6 | at most 3.6 | V | met | extracted layout, every block |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any hv device over power-up and power-down (design review R4) | 3.173 | 3.495 to 3.52 | 3.846 | at most 3.6 | V | missed | extracted layout, every block |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any hv device with vdd, vbuf or vddl absent (design review R4) | 1.278 | 1.577 to 3.52 | 3.846 | at most 3.6 | V | missed | extracted layout, every block |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any hv device through the hiz cuts and exit (design review R4) | 3.316 | 3.669 | 4.023 | at most 3.6 | V | missed | extracted layout, every block |
| Peak of the smaller power-device current when the square wave follows a 40 mA DC load of either sign (design review D3) | 0.1765 | 0.362 to 1.199 | 1.658 | at most 4 | mA | met | extracted layout, every block |
| Peak of the smaller power-device current under mismatch, mean + 3 sigma at tt (design review D5) | 0.2087 | 0.2087 to 0.9185 | 0.9185 | at most 4 | mA | met | extracted layout, every block |
| Quiescent totem-pole current 60-80 us after a 40 mA burst ending in either half (design review D1) | 0.4469 | 0.4559 to 0.465 | 0.4733 | at least 0.2, at most 1 | mA | met | extracted layout, every block |
| Quiescent totem-pole current 40-60 us after leaving hiz (design review D2) | 0.4634 | 0.476 | 0.4807 | at least 0.2, at most 1 | mA | met | extracted layout, every block |
| holdg's fall after hold's at power-up: the power gates are released last (design review H3) | 2.028 | 2.272 to 2.277 | 2.47 | at least 0.5 | us | met | extracted layout, every block |
| holdg's fall after hold's at the hiz exit: the power gates are released last (design review H3) | 2.105 | 2.362 | 2.552 | at least 0.5 | us | met | extracted layout, every block |
| The model's own quiescent totem-pole current, from its fitted replicas and loop | 0.4397 | 0.4568 | 0.4702 | at least 0.2, at most 1 | mA | met | model, fitted to the blocks as signed off |
| THD of the bridge's coil current at 100 kHz, 40 mA peak into 20 Ohm + 20 uH, from the model, sides alike | 0.05323 | 0.09276 | 0.1896 | at most 0.3 | % | met | model, fitted to the blocks as signed off |
| The bridge's model THD against its transistor THD at 100 kHz, 40 mA peak | 2.449 | 2.449 | 2.449 | at most 30 | % | met | model, fitted to the blocks as signed off |
| The smaller coil-current peak of the drawn macro at 100 kHz, straps and buses in series with its pins | 42.17 | 42.25 | 42.28 | at least 40 | mA | met | flat extraction of the drawn macro |
| mlo's on-resistance at 40 mA, buf_lo driving it fully on (260 mV at 40 mA) | 3.312 | 3.902 | 4.905 | at most 6.5 | Ohm | met | extracted layout |
| Unity-gain frequency of the core alone into the buffers' input load | 3.672 | 5.831 | 8.536 | at least 3 | MHz | met | extracted layout |
| buf_hi's gain (gh - rep)/(r - out) at rest, alone with its replica | 2.139 | 2.481 | 2.481 | at least 1.8, at most 3.2 |  | met | extracted layout |
| Sense current at which node K's injection crosses zero (Ix = 22.5 uA), xsense alone | 22.68 | 22.75 | 22.85 | at least 20.25, at most 24.75 | uA | met | extracted layout |
| Largest error of the four output currents against 10 uA, at rest | 0.3049 | 0.3507 | 0.4359 | at most 10 | % | met | extracted layout |
| Largest distance of out or outb from its rail, both settled states, 0.2 pF each | 9.275e-05 | 0.013 | 0.9593 | at most 50 | mV | met | extracted layout |
| Larger propagation delay from in to out, either edge, 0.2 pF each | 4.12 | 7.094 | 13.82 | at most 15 | ns | met | extracted layout |

<!-- TABLE END -->

### 4.3 Model

The model bench (`model`) prints the following at each corner. THD is that of the coil current at
100 kHz and 40 mA peak. Noise is an estimate from .noise of core_amp, buf_hi and out_core as a
follower at rest, because ngspice's devices make no noise in a transient.

| Corner | THD model (%) | THD transistors (%) | Error (%) | THD at 10 kHz, model (%) | Iq, mean +- 3 sigma (mA) | Offset, 3 sigma (mV) | Noise 1 kHz-1 MHz (uV rms) | Noise at 100 kHz (nV/rtHz) | Loop gain at 100 kHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.109 | 0.100 | 8.5 | 0.027 | 0.338 to 0.575 | 3.10 | 35.8 | 36.1 | 33.3 |
| ss_cold | 0.064 | 0.062 | 3.4 | 0.016 | 0.274 to 0.627 | 2.76 | 26.7 | 26.9 | 39.8 |
| ss_hot | 0.219 | 0.207 | 5.6 | 0.056 | 0.369 to 0.516 | 3.40 | 50.5 | 51.5 | 19.2 |
| ss_skew | 0.228 | 0.212 | 7.8 | 0.057 | 0.373 to 0.518 | 3.40 | 50.6 | 51.6 | 19.4 |
| ff_cold | 0.064 | 0.059 | 8.1 | 0.016 | 0.362 to 0.551 | 2.82 | 26.4 | 26.5 | 52.8 |

The model's fit to the extracted blocks (the same run) differs from the transistors' THD by 3.4 to
8.5 %, within the 30 % of row model_agreement.

The model's THD against amplitude for the single driver and the bridge is plotted in section 8.3.

### 4.4 Curves

The drive bench at tt (`make sim`; every block extracted):

![drive waveform](drive.png)

A crossing close-up with both device currents, the outer loop gain at three loads and Iq of 16
mismatch samples, also from `make sim` at tt:

![crossing](crossing.png)

![loop gain](loop.png)

![Iq under mismatch](iq.png)

## 5. Register map

The register takes frames of exactly 8 clocks. While csn is low, sdi is sampled on each rising
sclk edge, MSB first. The frame is applied on the rising edge of csn only if exactly 8 clocks came;
a frame of any other length is dropped and the control word is kept. rst_n clears the word to 0.
The register has no power-on reset, so rst_n must be held low until vddl is good.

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
gates 2.0-2.6 us later (rows holdg_delay_start and holdg_delay_hiz), slew-limited, so
neither device overshoots its quiescent current.

### 6.1 Limits of use

The cross-current loop averages the sense current over about 140 us, so a DC part in the
excitation shifts its state. The coil's mid-rail is the user's, and the table below gives the
crossings and node K's injection with a DC load current beside a 35 mA, 100 kHz sine, read over
the last two cycles of 600 us (bench dcload, `signoff sim signoff/sweep/long.toml dcload --corner
tt,ss_cold,ss_hot,ss_skew,ff_cold --at idc_ma=-5,-2,2,5`, run on this design with core_amp and bias
from their schematics and the other blocks extracted). K's authority is about +-2.2 uA.

| DC load | Smaller device at the crossings, worst corner | K over the cycle, worst corner |
|---|---|---|
| -5 mA | 0.56 mA (ss_hot) | -2.29 to -0.99 uA (ss_cold) |
| -2 mA | 0.62 mA (ss_skew) | -2.06 to 0.11 uA (ss_cold) |
| +2 mA | 0.82 mA (ss_cold) | -0.33 to 2.13 uA (ss_cold) |
| +5 mA | 1.39 mA (ss_cold) | 1.47 to 2.65 uA (ss_cold) |

The crossings stay within 1.5 mA at every corner up to 5 mA of either sign. K stays inside its
authority up to 2 mA of either sign at every corner; at ss_cold it reaches the end of its
authority at 5 mA. The largest DC load current that keeps both at the five corners is therefore
2 mA, measured at 2 and 5 mA; between them it was not run.

Through high impedance xsense holds its average on a capacitor whose switch leaks. Iq read 40-60 us
after leaving a hiz of 1, 5 and 20 ms (bench hizlong, `signoff sim signoff/sweep/long.toml hizlong
--corner tt,ss_cold,ss_hot,ss_skew,ff_cold --at dur_ms=1,5,20`, xsense drawn and extracted, core_amp
and bias from their schematics) stays inside the iq row's 0.2-1.0 mA:

| Corner | Iq before | after 1 ms | after 5 ms | after 20 ms |
|---|---|---|---|---|
| tt | 0.460 mA | 0.474 | 0.474 | 0.476 |
| ss_cold | 0.479 | 0.463 | 0.464 | not measured (the run stopped at the exit) |
| ss_hot | 0.454 | 0.469 | 0.471 | 0.478 |
| ss_skew | 0.457 | 0.472 | 0.474 | 0.481 |
| ff_cold | 0.478 | 0.479 | 0.480 | 0.482 |

The longest hiz measured is 20 ms, after which Iq stays within the row at four corners with a wide
margin; longer ones were not run.

## 7. Layout

Every analog block is drawn with the kit's PCells by one short klayout.db script (layout/BLOCK.py),
with the drawing primitives they share in layout/draw.py; there is no placer or router. Matched
devices sit in common-centroid strips with a dummy at each end (core_amp's input pair in one
palindromic strip of 80 fingers, the mirror sets of both buffers and of bias on one strip each,
xsense's sense copies on one strip on their common source), matched resistors are interleaved,
and core_amp, xsense and bias sit inside their own substrate guard rings. mhi, mhir and xsense's
cascode sit in the kit's isolated p-well. The areas below are the bounding boxes that the scripts
print (`make gds` on this revision); section 7.1 places the blocks into one macro.

| Block | Size (um) | Area (mm2) |
|---|---|---|
| out_core (with buf_lo) | 465.7 x 49.9 | 0.0232 |
| core_amp | 148.0 x 147.9 | 0.0219 |
| xsense | 232.9 x 56.9 | 0.0133 |
| bias | 104.0 x 107.2 | 0.0111 |
| buf_hi (with its buf_ota) | 175.5 x 47.5 | 0.0083 |
| lvlshift, two instances | 47.3 x 28.5 each | 0.0026 |
| Sum of the blocks | | 0.0806 |

The strap resistance of each 40 mA path in out_core, printed by its script with the kit's
worst-case sheet and via values, is carried by the top cell (spice/pommel.spice) in series with
the pins, with the macro's bus (section 7.1), because the extraction is of capacitance only.

| Path | Resistance |
|---|---|
| pvdd pin to mhi's drains | 72.2 mOhm |
| mhi's sources to the out pin | 69.3 mOhm |
| mlo's drains to the out pin | 196.8 mOhm |
| mlo's sources to the pvss pin | 184.4 mOhm |

Each block has a configuration of its own, `signoff/BLOCK.toml`, with the kit's DRC and LVS and one
row on the block alone, simulated from its extraction at tt, ss_hot and ff_cold.

| Block | Row | Limit |
|---|---|---|
| pommel_macro (section 7.1) | smaller coil-current peak at 100 kHz on the macro's flat extraction | at least 40 mA |
| out_core | mlo's on-resistance at 40 mA | at most 6.5 Ohm |
| core_amp | unity-gain frequency into the buffers' input load | at least 3 MHz |
| buf_hi | gain (gh - rep)/(r - out) at rest | 1.8 to 3.2 |
| xsense | sense current at which node K's injection crosses zero | 20.25 to 24.75 uA |
| bias | largest error of the four 10 uA outputs | at most 10 % |
| lvlshift | output level error, both states; delay | at most 50 mV; at most 15 ns |

The whole-driver benches of `signoff/pommel.toml` simulate every block from its extraction, with
parallel fingers merged (tools/merge_fingers.py).

![out_core layout](out_core.png)

![core_amp layout](core_amp.png)

![xsense layout](xsense.png)

![bias layout](bias.png)

![buf_hi layout](buf_hi.png)

![lvlshift layout](lvlshift.png)

### 7.1 The assembled macro

The six blocks are placed and routed by hand as one macro, `pommel_macro` (layout/pommel_open.py,
which reads each block's GDS as the block's own script writes it). out_core lies along the bottom
edge with its power array on the left. Above the power array, buf_hi, xsense and the level
shifter for test are stacked against a 10 um channel that they share with core_amp's ports; bias
and the level shifter for hiz sit on the right behind a 5 um channel. core_amp, xsense and bias
keep their own guard rings, and none of them lies next to the power array: buf_hi (47.5 um) lies
between it and xsense, and core_amp and bias sit above buf_lo. Every port of a block is carried on
its own Metal2 track into a channel; signals run on Metal5 in the channels and on Metal4 across
core_amp, and the supplies on Metal3 in the wide channel. The macro is LVS-clean against
`pommel_macro` in spice/pommel.spice, the six blocks with the loops joined inside and one net a
pin, and the drive bench meets its row on the macro's flat extraction (section 9).

The macro measures 499.9 x 198.8 um, 0.0994 mm2 against the budget of 0.10 mm2, with an aspect
ratio of 2.5. The blocks take 0.0806 mm2 of it.

![pommel_macro layout](pommel_open.png)

The pins of `pommel_macro` are listed below. The 40 mA pins are TopMetal1 on the left edge,
beside out_core; the register's two inputs and the bias reference are Metal4 on the right edge.

| Pin | Edge | Layer | Rail | Direction | Current | Carries |
|---|---|---|---|---|---|---|
| out | left | TopMetal1 | vdd | out | +-40 mA | the totem pole's midpoint, to the coil |
| pvdd | left | TopMetal1 | vdd | in | 40 mA peak | mhi's drains |
| pvss | left | TopMetal1 | vss | return | 40 mA peak | mlo's sources |
| vdd | left | Metal2 | vdd | in | with vbuf, 1.06 mA at rest | the isolated wells' walls, buf_lo's collector ring, the supply-good sense |
| iref | right | Metal4 | vbuf | in | 10 uA | the bias reference, sunk from a source on vbuf |
| hiz_l | right | Metal4 | vddl | in | gate | hiz from the register's output cell |
| test_l | right | Metal4 | vddl | in | gate | test from the register's output cell |
| inp | top | Metal5 | vdd | in | gate | non-inverting input |
| inn | top | Metal5 | vdd | in | gate | inverting input, tied to out at the coil for the follower |
| itest | top | Metal5 | vdd | out | Iq/100 | the test current when test = 1 |
| vddl | top | Metal5 | vddl | in | gate leakage | the level shifters' input inverters |
| vbuf | top | Metal3 | vbuf | in | with vdd, 1.06 mA at rest | every block's buffer and core rail |
| vss | top | Metal3 | vss | return | vdd's and vbuf's | ground of every block and the substrate |

The integrator adds outside the macro:

- the register, pommel_reg (rtl/pommel_reg.sv) on vddl, whose hiz and test outputs drive hiz_l
  and test_l (`pommel` in spice/pommel.spice is the macro with the register);
- decoupling at vdd and pvdd, vbuf and vddl (the benches use 100 nF behind 0.5 Ohm on each);
- the bias reference, 10 uA into iref from a source on vbuf;
- the coil's mid-rail at vdd/2, which sinks and sources the coil's 40 mA;
- pvdd tied to vdd and pvss to vss at the pads, so that the 40 mA paths stay off vss.

Each 40 mA path leaves out_core on its Metal3 strip (4 um), which alone would carry 8 mA at the
kit's DC current density, so a TopMetal1 bus lies on each strip, met by via stacks of 2 um every
6 um along it, and runs on to its pin. The script prints each bus against the kit's DC figures
(the technology LEF's DCCURRENTDENSITY, read as mA per um of width and mA a cut; the file states
no temperature) and its resistance from the pin to the strip's far end, which bounds the path.

| Bus | TopMetal1 (um) | DC capacity (mA) | Cuts via3 / via4 / topvia1 | Pin to far end (mOhm) |
|---|---|---|---|---|
| pvss | 11.0 x 158.8 | 165 | 480 / 480 / 120 | 303 |
| out | 15.8 x 165.0 | 237 | 864 / 864 / 216 | 219 |
| pvdd | 18.8 x 224.5 | 282 | 1152 / 1152 / 288 | 251 |

Every bus and cut array carries 40 mA as DC with room to spare. Inside out_core, the Metal3 teeth
and the via arrays of each device column do too, but the Metal1 column of a finger pair does
not: a 0.29 um column takes 0.29 mA, while a steady 40 mA puts 0.40 mA on each of mhi's 100 drain
columns and 0.80 mA on each of mlo's 50. Over a 40 mA sine a device's average is 40/pi mA, 0.13
and 0.25 mA a column, within the figure. The output is therefore rated for alternating drive;
a steady output current must stay under 14.5 mA (mlo's 50 columns at their figure), which the DC
load of section 6.1 (2 mA) keeps well inside. out_core.py prints these figures.

spice/pommel.spice carries the path resistances in series with `pommel_open`'s pins (out_core's
strap plus the bus to its far end: pvdd 323, out 416 and pvss 487 mOhm), and each route's
capacitance to ground as layout/pommel_open.py prints it from the kit's area and fringe values
(`make layout` on this revision), in place of the earlier estimates of 50 to 100 fF.

| Route | Length (um) | Capacitance (fF) | Route | Length (um) | Capacitance (fF) |
|---|---|---|---|---|---|
| r | 112.8 | 10.4 | ib_core | 280.7 | 26.0 |
| rep | 49.8 | 4.6 | ib_hi | 203.2 | 19.1 |
| gh | 42.0 | 3.9 | ib_lo | 235.3 | 22.0 |
| xk | 102.8 | 9.6 | ib_x | 285.8 | 26.7 |
| isns | 236.0 | 21.9 | good | 208.7 | 19.5 |
| hold | 224.3 | 21.0 | hiz_h | 89.7 | 8.2 |
| holdg | 254.8 | 23.7 | test_h | 53.9 | 5.0 |
| inp | 89.3 | 8.2 | inn | 82.8 | 7.5 |

## 8. Bridge mode

Two drivers can drive one coil as an H-bridge, the twin mode of the IP (`pommel_bridge` in
spice/pommel_bridge.spice). Sides A and B are whole drivers, each a unity-gain follower of its own
input, and the coil floats between outa and outb. The user drives inpa = vcm + v/2 and
inpb = vcm - v/2, so no mid-rail is needed at the coil. The voltage across the coil doubles: at
vdd = 1.62 V each side swings 0.61 V about 0.81 V with 200 mV of headroom, 1.22 V across the coil,
and a coil of twice the turns (20 Ohm + 20 uH, 23.6 Ohm at 100 kHz) takes +-40 mA with 23 % to
spare. The even harmonics of the two sides cancel as far as the sides match; the odd ones add,
since both sides carry the same current. The costs are twice the supply current and a DC coil
current from the two sides' offsets, which nothing ties to a mid-rail.

```
            vbuf, vddl, vss, iref (20 uA) shared
 inpa ─► side A (pommel_open) ─► outa ─┐
                                       coil 20 Ohm + 20 uH
 inpb ─► side B (pommel_open) ─► outb ─┘
 pvdd_a/pvss_a feed side A (its vdd too), pvdd_b/pvss_b side B
 csn sclk sdi rst_n ─► one pommel_reg ─► hiz_l ─► bridge_hold ─► both sides' hiz
                                          good_a, good_b ─┘
```

### 8.1 Pins and wiring

The bridge shares vbuf, vddl, vss, iref and the register; the output rails are a pair a side.

| Pin | Type | Direction | Range | Function |
|---|---|---|---|---|
| inpa, inpb | signal | in | 0.3 V to vdd - 0.3 V | each side's input, vcm +- v/2 |
| outa, outb | signal | out | 0 to vdd | the coil's two ends, +-40 mA |
| itest_a, itest_b | signal | out | 0.5 to 1.5 V | each side's Iq/100 when test = 1 |
| iref | bias | in | 20 uA | reference current for both sides' bias, 10 uA each |
| csn, sclk, sdi, rst_n | digital | in | 0 to vddl | the register, as section 5; hiz and test act on both sides |
| pvdd_a, pvdd_b | power | in | 1.62 to 1.98 V | each side's output rail, and its supply-good sense |
| pvss_a, pvss_b | ground | | 0 | each side's mlo sources |
| vbuf, vddl, vss | power | | as section 2 | shared |

Each side's vdd is its own pvdd. A side whose output rail is late or cut must hold, and its
supply-good can see that only on that rail; a single vdd for both sides would leave a cut pvdd
unseen. The macro's vdd and pvdd pins of a side are therefore wired together.

The bridge is a schematic of two sides: bridge_hold is not drawn, the routes between the sides
are estimates (20 fF on each of good_a, good_b, the hold request, test_l and iref, for two macros
mirrored 40 um apart), and the drawn macro does not yet bring its supply-good out as a pin, which
bridge_hold needs (signoff/pending).

### 8.2 One hold for both sides

A side that is down or still held must not be driven by the other through the coil: its out
would sit about 0.6 V above its pvdd on mhi's body-drain and isolated-well junctions and take
(V(out) - 0.6 V)/20 Ohm, 10 mA at rest and 35 mA at a peak. bridge_hold (spice/bridge_hold.spice,
eight hv devices on vddl) therefore sets both sides' hiz input to hiz or not good_a or not good_b,
where good_a and good_b are the two bias blocks' supply-good. Each side then holds as section 6
describes, and both leave hold together once both are good. The gate runs from vddl, so with vddl
absent (the register unpowered) each side holds only on its own supply-good.

### 8.3 Results

The bridge's rows are judged by `signoff run signoff/pommel_bridge.toml` on the six drawn blocks'
extractions, with bridge_hold from its schematic (it is not drawn). Phase margin is run on side A,
which is the same circuit as side B. The modes run at tt and ff_cold, where junction drops and the
hv logic's edges are worst: hiz written at the coil's +-40 mA peaks, a power-up from 0 V in which
side B's pvdd rises 8 us after the other rails, and side B's pvdd cut at either peak. At ss_hot
both mode benches were run once with `signoff sim` on this revision and met every row (outs
0.36 V past a rail at most, 3.32 V of stress).

<!-- TABLE bridge: generated by tools/datasheet_table.py, do not edit -->

Figures from `signoff run in CI on a clean clone at 72ae8a5, 2026-12-24`. Min and max are over the corners, the loads and mismatch samples (mean +- 3 sigma) that each row names; typical is the tt corner. Limit and status are signoff's.

| Parameter | Min | Typ | Max | Limit | Unit | Status | From |
|---|---|---|---|---|---|---|---|
| The smaller coil-current peak into 20 Ohm + 20 uH at 100 kHz | 42.19 | 42.27 | 42.3 | at least 40 | mA | met on the schematic | extracted layout, every block; bridge_hold's schematic |
| Even harmonics of the coil current at 3 mA peak, 100 kHz: the bridge's over a single driver's | 0.03068 | 0.03068 | 0.03068 | at most 0.1 |  | met on the schematic | extracted layout, every block; bridge_hold's schematic |
| THD of the coil current at 100 kHz, 40 mA peak into 20 Ohm + 20 uH, on the transistors | 0.09044 | 0.09044 | 0.09044 | at most 0.1 | % | met on the schematic | extracted layout, every block; bridge_hold's schematic |
| THD of the coil current at 100 kHz, 40 mA peak into 20 Ohm + 20 uH, on the transistors, slow and hot | 0.1836 |  | 0.1836 | at most 0.3 | % | met on the schematic | extracted layout, every block; bridge_hold's schematic |
| Phase margin of side A with the coil to side B's output, at a DC coil current | 68.25 | 79.07 to 90.25 | 92.85 | at least 55 | deg | met on the schematic | extracted layout, every block; bridge_hold's schematic |
| DC coil current at rest with both sides' mismatch drawn, mean + 3 sigma | -0.07835 | -0.07835 to 0.1605 | 0.1605 | at most 0.5 | mA | met on the schematic | extracted layout, every block; bridge_hold's schematic |
| Supply current at rest of both sides, both pvdd rails and vbuf | 2.111 | 2.111 | 2.111 | at most 4.8 | mA | met on the schematic | extracted layout, every block; bridge_hold's schematic |
| Peak of the smaller power-device current of either side, anti-phase +-40 mA square at 20 kHz | 0.5756 | 0.5756 | 0.9349 | at most 4 | mA | met on the schematic | extracted layout, every block; bridge_hold's schematic |
| Either out above vdd when hiz is written at the coil's +-40 mA peaks | 0.05916 | 0.08442 | 0.08442 | at most 0.5 | V | met on the schematic | extracted layout, every block; bridge_hold's schematic |
| Either out below vss when hiz is written at the coil's +-40 mA peaks | 0.02376 | 0.06738 | 0.06738 | at most 0.5 | V | met on the schematic | extracted layout, every block; bridge_hold's schematic |
| Coil current from 5 us after hold, hiz written at the coil's +-40 mA peaks | 1.48e-05 | 1.48e-05 | 1.644e-05 | at most 1 | mA | met on the schematic | extracted layout, every block; bridge_hold's schematic |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any hv device of either side through the hiz cuts and exit | 3.669 | 3.669 | 4.022 | at most 3.6 | V | missed on the schematic | extracted layout, every block; bridge_hold's schematic |
| Coil current from 5 us after hold, side B's pvdd late at power-up (case 1) or cut at +-40 mA (2, 3) | 2.27e-05 | 2.27e-05 to 0.0001946 | 0.0001946 | at most 1 | mA | met on the schematic | extracted layout, every block; bridge_hold's schematic |
| Either out above its own pvdd, side B's pvdd late at power-up or cut at +-40 mA | -2.925e-06 | -2.925e-06 to 0.5252 | 0.6842 | at most 0.5 | V | missed on the schematic | extracted layout, every block; bridge_hold's schematic |
| Either out below its own pvss, side B's pvdd late at power-up or cut at +-40 mA | -0.009078 | 4.702e-06 to 0.09003 | 0.09578 | at most 0.5 | V | met on the schematic | extracted layout, every block; bridge_hold's schematic |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| of any hv device of either side, side B's pvdd late or cut | 3.602 | 3.602 to 3.667 | 4.02 | at most 3.6 | V | missed on the schematic | extracted layout, every block; bridge_hold's schematic |

<!-- TABLE bridge END -->

The coil current is under 1 mA within 5 us of hold in every mode. When side B's pvdd is cut while
it sinks the +40 mA peak, outb rises 0.52 V (tt) and 0.68 V (ff_cold) above the dead pvdd_b for
about 1 us, because buf_lo lets go of mlo's gate before the coil's current has gone
(doc/failures.md; the row stands in signoff/pending). The stress rows read the single driver's
own figures at the hold edges (section 4.2). The model's bridge rows are in section 4.2: its THD
at the five corners (sides alike) and its agreement with the transistors at tt. With the 16
mismatch samples drawn in pairs, the model's worst pair at tt reads 0.11 % (`make thd`), above the
plan's 0.1 % at tt, which no row holds for mismatched sides.

Leaving hiz, both outs have floated together, tied through the coil, and each core has saturated.
When the gates are released both outs rise to pvdd, and the side whose target is low pulls its out
down while its mhi is still on: the smaller device peaks at 4.1 mA (tt) and 8.8 mA (ff_cold) for
under 1 us, against 0.87-0.97 mA for a single driver. No coil current flows. The release after the
late power-up does the same, and there outa passes pvdd_a by 0.41 V at ff_cold (0.65 V at the
corner crossing ff_cold_wcs, `make sweep`). There is no row on it; signoff/pending lists the
finding.

The bridge's drive bench at tt (`make bridge`, every block extracted):

![bridge at 100 kHz](bridge.png)

THD against coil-current amplitude for both modes at the five corners, from the model, with the
transistors' points at 3 mA at tt (`make thd`, doc/thd.md):

![THD against amplitude, both modes](thd.png)

## 9. Verification

CI builds the register image and every drawn block from source, runs the unit tests of the
project's own measurement scripts, runs `signoff run` on `signoff/pommel.toml`, on each block's
configuration, on the macro's and on the bridge's, and then `make sim`. The runs that are too
long for CI are make targets whose results are recorded in doc/, failures included.

| Run | What it covers | Record |
|---|---|---|
| `signoff run signoff/pommel.toml` | every row of section 4.2 at the five corners, every block extracted; mismatch with 16 or 30 fixed seeds; the model; the register's bench, reset test and flow; the planted faults | README, section 2 |
| `signoff run signoff/BLOCK.toml` | DRC, LVS and the block's own row for each drawn block; the layout faults | README, section 2 |
| `signoff run signoff/pommel_open.toml` | DRC and LVS of the macro, and the drive row on its flat extraction at tt, ss_hot and ff_cold; the route fault | README, section 2 |
| `make sweep` | each block's shortest bench at six corner crossings and a supply cut at a 40 mA peak | doc/sweep.md |
| `make spread` | the open-loop Iq spread with node K held, and each block's share | doc/spread.md |
| `make record` | node K's injection at every crossing over 5 ms of drive | doc/record.md |
| `signoff run signoff/pommel_bridge.toml` | the bridge's rows of section 8.3 at their corners | README, section 2 |
| `make thd` | the model's THD against amplitude for both modes at the five corners, with the transistors at 3 mA | doc/thd.md |
| `make bridge` | the bridge's drive bench at tt | doc/bridge.png |

Six faults are planted as patches to a copy of the design, and the sign-off run must see each
one fail. A circuit fault patches the device in the schematic and in its block's layout script,
so that the slip reaches the extraction that the benches simulate.

| Fault | Slip | Caught by |
|---|---|---|
| sense_strapped_to_out | msns's drain strapped to out in the layout | LVS of out_core |
| core_amp_centroid_slip | one finger of XM1 wired as XM2's in the input pair's strip | LVS of core_amp |
| macro_gh_rep_swapped | buf_hi's gh and rep drops landed on each other's line in out_core | LVS of the macro |
| buf_hi_replica_wide | buf_hi's replica source drawn ten times too wide | row model_iq |
| test_mirror_ratio | the test-pin copy drawn at the sense copy's width | row test_pin |
| reg_frame_seven | a frame applied after 7 clocks | row register_bench |

The rows that are not met stand in `signoff/pending` with their figures and reasons.
