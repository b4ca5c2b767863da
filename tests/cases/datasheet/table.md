| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quiescent current | at least 0.2, at most 1 | 0.45 | mA | ss_cold | 0.45 | 0.47 | met on the schematic |
| Largest \|Vgs\| of any device | at most 3.6 | 3.9 | V | ff_cold | 3.3 | 3.9 | missed on the schematic |
