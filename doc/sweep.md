# Corner crossings

The table below is copied unchanged from `spec/table.md` of `signoff run signoff/sweep/crossings.toml -j 8`
(configuration crossings, report of 2026-12-24). The run's verdict was SIGNOFF FAIL,
and of its 23 rows 1 were missed and 0 not measured. The crossings gate nothing: they
are run once outside CI before the five sign-off corners count as closed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin, unity-gain follower driving the coil, at -40, 0 and +40 mA | at least 55 | 60.062 | deg | ss_hot_bcs iout_ma=-40 | 60.062 | 93.983 | met |
| Phase margin of buf_hi's local loop through mhi | at least 45 | 44.192 | deg | ss_cold_skew iout_ma=40 | 44.192 | 180 | missed |
| Phase margin of buf_lo's local loop through mlo | at least 45 | 60.631 | deg | sf iout_ma=-40 | 60.631 | 180 | met |
| Output drop below vdd, sourcing 40 mA DC | at most 300 | 149.03 | mV | ss_cold_skew | 80.063 | 149.03 | met |
| Output rise above vss, sinking 40 mA DC | at most 300 | 230.72 | mV | ff_hot_low | 128.57 | 230.72 | met |
| Largest gate-source voltage of mhi at 40 mA DC | at most 3 | 1.5922 | V | sf | 1.1752 | 1.5922 | met |
| Largest gate-source voltage of mlo at 40 mA DC | at most 3 | 2.4992 | V | ss_hot_bcs | 2.021 | 2.4992 | met |
| Smaller coil-current peak, 100 kHz sine asking +-42.4 mA | at least 40 | 42.176 | mA | ss_hot_bcs | 42.176 | 42.279 | met |
| Least current of the more conducting power device over the 100 kHz cycle | at least 0.1 | 0.23037 | mA | ss_hot_bcs | 0.23037 | 0.56773 | met |
| out above vdd after vdd or vbuf is lost at a 40 mA peak of either sign (design review R3) | at most 0.5 | 0.000231 | V | ss_cold_skew cut=1 pk=1 | -0.54448 | 0.000231 | met |
| out below vss after vdd or vbuf is lost at a 40 mA peak of either sign (design review R3) | at most 0.5 | 0.28285 | V | ss_hot_bcs cut=1 pk=1 | -0.47741 | 0.28285 | met |
| Largest gate-source voltage of mhi, either sign, after a supply is lost at a 40 mA peak | at most 3 | 2.2477 | V | ff_cold_wcs cut=1 pk=1 | 0.37702 | 2.2477 | met |
| Largest gate-source voltage of mlo, either sign, after a supply is lost at a 40 mA peak | at most 3 | 1.8436 | V | ss_hot_bcs cut=1 pk=-1 | 0.17184 | 1.8436 | met |
| Quiescent totem-pole current, cross-current loop closed | at least 0.2, at most 1 | 0.45483 | mA | ss_cold_skew | 0.45483 | 0.48337 | met |
| Phase margin of the cross-current loop, at zero load current | at least 45 | 93.575 | deg | ff_cold_wcs | 93.575 | 180 | met |
| Test-pin current against totem-pole current / 100 | at least -10, at most 10 | 0.30455 | % | ff_cold_wcs | -0.18762 | 0.30455 | met |
| Settling after the last supply reaches 90%, vbuf, vdd, vddl in turn | at most 100 | 0 | us | ss_cold_skew seq=1 | 0 | 0 | met |
| Peak of the smaller power-device current over power-up, the input steps and power-down | at most 4 | 0.1402 | mA | ff_cold_wcs seq=1 | 0.068836 | 0.1402 | met |
| Largest gate-source voltage of mhi over power-up and power-down | at most 3 | 1.6664 | V | ff_cold_wcs seq=1 | 1.1738 | 1.6664 | met |
| Largest gate-source voltage of mlo over power-up and power-down | at most 3 | 1.3401 | V | ss_hot_bcs seq=1 | 1.0602 | 1.3401 | met |
| Peak of the smaller power-device current, +-40 mA square wave at 20 kHz, 50 ns edges | at most 4 | 1.2484 | mA | ff_cold_wcs | 0.52776 | 1.2484 | met |
| The bridge's smaller coil-current peak into 20 Ohm + 20 uH at 100 kHz | at least 40 | 42.242 | mA | ss_hot_bcs | 42.242 | 42.394 | met on the schematic |
| The bridge's coil current from 5 us after hold, side B's pvdd late at power-up or cut at +40 mA | at most 1 | 0.00022169 | mA | ss_cold_skew case=1 | 2.2027e-05 | 0.00022169 | met on the schematic |
