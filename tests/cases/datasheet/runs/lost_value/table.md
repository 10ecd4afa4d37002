| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fastest band at the high threshold (transistors, ring bench) | at least 800 | 1100.2 | MHz | ss_hot | 1100.2 | 2200.8 | met on the schematic |
| Tracking loop bandwidth with injection off (model) | at least 1, at most 2 | 7.69 | MHz | ff_cold | 4.6 | 7.69 | missed on the schematic |
| Fastest band of the drawn ring core (extracted layout, core bench) | at least 800 | 850 | MHz | ss_hot | 850 | 1200 | met |
| Charge into vctrl with the pump disabled (transistors, pump bench) | at most 3.5 | 0.013 | nA | ss_hot freq=560000000.0 | 0.0005 | 0.013 | met on the schematic |
| Integrated random jitter, an estimate from ISF and device noise (model) | at most 8 | 2.22 | ps | tt | 2.22 | 2.22 | met on the schematic |
