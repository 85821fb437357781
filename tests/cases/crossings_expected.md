| Crossing | Process | VIN | Temp | Res and cap | vref_line (at most 1 %/V) | phase_margin at iload = 1 uA (at least 45 deg) | phase_margin at iload = 100 uA (at least 45 deg) | cmp_offset (no limit, mV) |
|---|---|---|---|---|---|---|---|---|
| cold | ss | 1.5 V | 0 C | low | 0.07635 met | 72.91 met | 110.6 met | -0.1458 |
| hot | ff | 1.95 V | 70 C | typical | **1.312 missed** | **40.2 missed** | **failed** | **not run** |
