# Corner crossings

The table below is copied unchanged from `spec/table.md` of `signoff run signoff/sweep/crossings.toml -j 5`
(configuration crossings, report of 2026-12-24). The run's verdict was SIGNOFF PASS,
and of its 21 rows 0 were missed and 0 not measured. The crossings gate nothing: they
are run once outside CI before the five sign-off corners count as closed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin, unity-gain follower driving the coil, at -40, 0 and +40 mA | at least 55 | 62.844 | deg | ss_hot_bcs iout_ma=-40 | 62.844 | 93.938 | met |
| Phase margin of buf_hi's local loop through mhi | at least 45 | 45.18 | deg | ss_cold_skew iout_ma=40 | 45.18 | 180 | met |
| Phase margin of buf_lo's local loop through mlo | at least 45 | 60.182 | deg | ff_hot_low iout_ma=-40 | 60.182 | 180 | met |
| Output drop below vdd, sourcing 40 mA DC | at most 300 | 137.83 | mV | ss_cold_skew | 80.034 | 137.83 | met |
| Output rise above vss, sinking 40 mA DC | at most 300 | 204.6 | mV | ss_hot_bcs | 116.61 | 204.6 | met |
| Largest gate-source voltage of mhi at 40 mA DC | at most 3 | 1.5047 | V | ss_hot_bcs | 1.1689 | 1.5047 | met |
| Largest gate-source voltage of mlo at 40 mA DC | at most 3 | 2.4526 | V | ss_hot_bcs | 1.9416 | 2.4526 | met |
| Smaller coil-current peak, 100 kHz sine asking +-42.4 mA | at least 40 | 42.191 | mA | ss_hot_bcs | 42.191 | 42.285 | met |
| Least current of the more conducting power device over the 100 kHz cycle | at least 0.1 | 0.22775 | mA | ss_hot_bcs | 0.22775 | 0.54241 | met |
| out above vdd after vdd or vbuf is lost at a 40 mA peak of either sign (design review R3) | at most 0.5 | 0.00026416 | V | fs cut=1 pk=1 | -0.54447 | 0.00026416 | met |
| out below vss after vdd or vbuf is lost at a 40 mA peak of either sign (design review R3) | at most 0.5 | 0.28373 | V | ss_hot_bcs cut=1 pk=1 | -0.47029 | 0.28373 | met |
| Largest gate-source voltage of mhi, either sign, after a supply is lost at a 40 mA peak | at most 3 | 2.0863 | V | ff_cold_wcs cut=1 pk=1 | 0.38181 | 2.0863 | met |
| Largest gate-source voltage of mlo, either sign, after a supply is lost at a 40 mA peak | at most 3 | 1.7678 | V | ss_hot_bcs cut=1 pk=-1 | 0.17564 | 1.7678 | met |
| Quiescent totem-pole current, cross-current loop closed | at least 0.2, at most 1 | 0.45047 | mA | ss_cold_skew | 0.45047 | 0.48344 | met |
| Phase margin of the cross-current loop, at zero load current | at least 45 | 93.567 | deg | ff_cold_wcs | 93.567 | 180 | met |
| Test-pin current against totem-pole current / 100 | at least -10, at most 10 | 0.30454 | % | ff_cold_wcs | -0.18764 | 0.30454 | met |
| Settling after the last supply reaches 90%, vbuf, vdd, vddl in turn | at most 100 | 0 | us | ss_cold_skew seq=1 | 0 | 0 | met |
| Peak of the smaller power-device current over power-up, the input steps and power-down | at most 4 | 0.14798 | mA | ff_cold_wcs seq=1 | 0.074217 | 0.14798 | met |
| Largest gate-source voltage of mhi over power-up and power-down | at most 3 | 1.6598 | V | ff_cold_wcs seq=1 | 1.1707 | 1.6598 | met |
| Largest gate-source voltage of mlo over power-up and power-down | at most 3 | 1.3253 | V | ss_hot_bcs seq=1 | 1.0532 | 1.3253 | met |
| Peak of the smaller power-device current, +-40 mA square wave at 20 kHz, 50 ns edges | at most 4 | 1.2611 | mA | ff_cold_wcs | 0.53872 | 1.2611 | met |
