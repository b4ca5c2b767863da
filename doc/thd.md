# THD of the coil current (model)

Every figure here comes from the model (`model/pommel_model.py`), fitted to the block runs
of `signoff sim signoff/pommel.toml model --corner tt` at tt. The same run simulated the whole driver on transistors at
100 kHz and 40 mA peak, where it gave 0.1013 % against the model's 0.1113 %.

## 1. THD against amplitude and frequency

The table gives the THD of the coil current in percent, for a sine asking the peak current in
the first column.

| mA peak | 10 kHz | 20 kHz | 50 kHz | 100 kHz | 200 kHz |
|---|---|---|---|---|---|
| 5 | 0.0496 | 0.0929 | 0.1817 | 0.2476 | 0.2874 |
| 10 | 0.0446 | 0.0821 | 0.1533 | 0.2020 | 0.2304 |
| 15 | 0.0400 | 0.0730 | 0.1341 | 0.1746 | 0.1980 |
| 20 | 0.0363 | 0.0660 | 0.1201 | 0.1555 | 0.1759 |
| 25 | 0.0334 | 0.0604 | 0.1094 | 0.1410 | 0.1594 |
| 30 | 0.0309 | 0.0559 | 0.1007 | 0.1295 | 0.1466 |
| 35 | 0.0289 | 0.0521 | 0.0934 | 0.1198 | 0.1365 |
| 40 | 0.0271 | 0.0487 | 0.0869 | 0.1113 | 0.1271 |
| 45 | 0.0254 | 0.0456 | 0.0809 | 0.1035 | 0.1169 |

## 2. Spectrum

The harmonics of the coil current at 100 kHz and 40 mA peak, relative to the fundamental, are
listed below up to the tenth; the plot carries them to the 40th.

| harmonic | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|
| dBc | -66.0 | -61.8 | -72.6 | -68.0 | -77.2 | -72.4 | -80.5 | -76.1 | -83.1 |

![THD and spectrum (model)](thd.png)
