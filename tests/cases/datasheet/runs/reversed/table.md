| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fastest band at the high threshold (transistors, ring bench) | at least 800 | 1100.2 | MHz | ff_cold | 1100.2 | 2200.8 | met on the schematic |
