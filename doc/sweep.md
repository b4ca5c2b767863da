# Corner crossings

The table below is copied unchanged from `spec/table.md` of `signoff run signoff/sweep/crossings.toml -j 8`
(configuration crossings, report of 2026-12-23). The run's verdict was SIGNOFF FAIL,
and 0 of its 21 rows were missed. The crossings gate nothing: they
are run once outside CI before the five sign-off corners count as closed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin, unity-gain follower driving the coil, at -40, 0 and +40 mA | at least 55 | 59.531 | deg | ss_hot_bcs iout_ma=-40 | 59.531 | 88.529 | met on the schematic |
| Phase margin of buf_hi's local loop through mhi | at least 45 |  | deg |  |  |  | not measured |
| Phase margin of buf_lo's local loop through mlo | at least 45 |  | deg |  |  |  | not measured |
| Output drop below vdd, sourcing 40 mA DC | at most 300 | 137.8 | mV | ss_cold_skew | 80.035 | 137.8 | met on the schematic |
| Output rise above vss, sinking 40 mA DC | at most 300 | 204.6 | mV | ss_hot_bcs | 116.6 | 204.6 | met on the schematic |
| Largest gate-source voltage of mhi at 40 mA DC | at most 3 | 1.5036 | V | ss_hot_bcs | 1.1592 | 1.5036 | met on the schematic |
| Largest gate-source voltage of mlo at 40 mA DC | at most 3 | 2.4526 | V | ss_hot_bcs | 1.9416 | 2.4526 | met on the schematic |
| Smaller coil-current peak, 100 kHz sine asking +-42.4 mA | at least 40 | 42.19 | mA | ss_hot_bcs | 42.19 | 42.288 | met on the schematic |
| Least current of the more conducting power device over the 100 kHz cycle | at least 0.1 | 0.23021 | mA | ss_hot_bcs | 0.23021 | 0.55355 | met on the schematic |
| out above vdd after vdd or vbuf is lost at a 40 mA peak of either sign (design review R3) | at most 0.5 | 0.00035028 | V | ss_cold_skew cut=1 pk=1 | -0.57707 | 0.00035028 | met on the schematic |
| out below vss after vdd or vbuf is lost at a 40 mA peak of either sign (design review R3) | at most 0.5 | 0.35248 | V | ss_hot_bcs cut=1 pk=1 | -0.56308 | 0.35248 | met on the schematic |
| Largest gate-source voltage of mhi, either sign, after a supply is lost at a 40 mA peak | at most 3 | 2.552 | V | ff_cold_wcs cut=1 pk=1 | 0.38422 | 2.552 | met on the schematic |
| Largest gate-source voltage of mlo, either sign, after a supply is lost at a 40 mA peak | at most 3 | 1.7676 | V | ss_hot_bcs cut=1 pk=-1 | 0.16609 | 1.7676 | met on the schematic |
| Quiescent totem-pole current, cross-current loop closed | at least 0.2, at most 1 | 0.45048 | mA | ss_cold_skew | 0.45048 | 0.4993 | met on the schematic |
| Phase margin of the cross-current loop, at zero load current | at least 45 |  | deg |  |  |  | not measured |
| Test-pin current against totem-pole current / 100 | at least -10, at most 10 | 0.58148 | % | ff_cold_wcs | -0.075942 | 0.58148 | met on the schematic |
| Settling after the last supply reaches 90%, vbuf, vdd, vddl in turn | at most 100 | 0 | us | ss_cold_skew seq=1 | 0 | 0 | met on the schematic |
| Peak of the smaller power-device current over power-up, the input steps and power-down | at most 4 | 0.1391 | mA | ff_cold_wcs seq=1 | 0.074841 | 0.1391 | met on the schematic |
| Largest gate-source voltage of mhi over power-up and power-down | at most 3 | 0.96777 | V | ss_cold_skew seq=1 | 0.79809 | 0.96777 | met on the schematic |
| Largest gate-source voltage of mlo over power-up and power-down | at most 3 | 1.3346 | V | ss_hot_bcs seq=1 | 1.0491 | 1.3346 | met on the schematic |
| Peak of the smaller power-device current, +-40 mA square wave at 20 kHz, 50 ns edges | at most 4 | 1.3153 | mA | ff_cold_wcs | 0.52391 | 1.3153 | met on the schematic |
