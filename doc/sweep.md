# Corner crossings

The table below is copied unchanged from `spec/table.md` of `signoff run signoff/sweep/crossings.toml -j 8`
(configuration crossings, report of 2026-12-23). The run's verdict was SIGNOFF FAIL,
and of its 21 rows 0 were missed and 2 not measured. The crossings gate nothing: they
are run once outside CI before the five sign-off corners count as closed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin, unity-gain follower driving the coil, at -40, 0 and +40 mA | at least 55 | 59.53 | deg | ss_hot_bcs iout_ma=-40 | 59.53 | 88.497 | met on the schematic |
| Phase margin of buf_hi's local loop through mhi | at least 45 |  | deg |  |  |  | not measured |
| Phase margin of buf_lo's local loop through mlo | at least 45 |  | deg |  |  |  | not measured |
| Output drop below vdd, sourcing 40 mA DC | at most 300 | 137.84 | mV | ss_cold_skew | 80.034 | 137.84 | met on the schematic |
| Output rise above vss, sinking 40 mA DC | at most 300 | 204.61 | mV | ss_hot_bcs | 116.61 | 204.61 | met on the schematic |
| Largest gate-source voltage of mhi at 40 mA DC | at most 3 | 1.5047 | V | ss_hot_bcs | 1.1692 | 1.5047 | met on the schematic |
| Largest gate-source voltage of mlo at 40 mA DC | at most 3 | 2.4525 | V | ss_hot_bcs | 1.9416 | 2.4525 | met on the schematic |
| Smaller coil-current peak, 100 kHz sine asking +-42.4 mA | at least 40 | 42.192 | mA | ss_hot_bcs | 42.192 | 42.287 | met on the schematic |
| Least current of the more conducting power device over the 100 kHz cycle | at least 0.1 | 0.25025 | mA | ss_hot_bcs | 0.25025 | 0.55342 | met on the schematic |
| out above vdd after vdd or vbuf is lost at a 40 mA peak of either sign (design review R3) | at most 0.5 | 0.00034931 | V | ss_cold_skew cut=1 pk=1 | -0.57708 | 0.00034931 | met on the schematic |
| out below vss after vdd or vbuf is lost at a 40 mA peak of either sign (design review R3) | at most 0.5 | 0.35174 | V | ss_hot_bcs cut=1 pk=1 | -0.56761 | 0.35174 | met on the schematic |
| Largest gate-source voltage of mhi, either sign, after a supply is lost at a 40 mA peak | at most 3 | 2.5516 | V | ff_cold_wcs cut=1 pk=1 | 0.38391 | 2.5516 | met on the schematic |
| Largest gate-source voltage of mlo, either sign, after a supply is lost at a 40 mA peak | at most 3 | 1.7676 | V | ss_hot_bcs cut=1 pk=-1 | 0.16606 | 1.7676 | met on the schematic |
| Quiescent totem-pole current, cross-current loop closed | at least 0.2, at most 1 | 0.45085 | mA | ss_cold_skew | 0.45085 | 0.48404 | met on the schematic |
| Phase margin of the cross-current loop, at zero load current | at least 45 | 93.566 | deg | ff_cold_wcs | 93.566 | 180 | met on the schematic |
| Test-pin current against totem-pole current / 100 | at least -10, at most 10 | 0.58125 | % | ff_cold_wcs | -0.073979 | 0.58125 | met on the schematic |
| Settling after the last supply reaches 90%, vbuf, vdd, vddl in turn | at most 100 | 0 | us | ss_cold_skew seq=1 | 0 | 0 | met on the schematic |
| Peak of the smaller power-device current over power-up, the input steps and power-down | at most 4 | 0.13915 | mA | ff_cold_wcs seq=1 | 0.071572 | 0.13915 | met on the schematic |
| Largest gate-source voltage of mhi over power-up and power-down | at most 3 | 0.96777 | V | ss_cold_skew seq=1 | 0.79809 | 0.96777 | met on the schematic |
| Largest gate-source voltage of mlo over power-up and power-down | at most 3 | 1.3345 | V | ss_hot_bcs seq=1 | 1.0491 | 1.3345 | met on the schematic |
| Peak of the smaller power-device current, +-40 mA square wave at 20 kHz, 50 ns edges | at most 4 | 1.409 | mA | ff_cold_wcs | 0.53499 | 1.409 | met on the schematic |
