| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Slowest band at the window comparator's low threshold (transistors, ring bench) | at most 560 | 428.99 | MHz | ff_cold | 207.96 | 428.99 | met on the schematic |
| Fastest band at the window comparator's high threshold (transistors, ring bench) | at least 800 | 1119.8 | MHz | ss_hot | 1119.8 | 2218.5 | met on the schematic |
| Least overlap of adjacent bands between the comparator thresholds (transistors, ring bench) | at least 5 | 167.88 | % | ss_hot | 167.88 | 197.45 | met on the schematic |
| Regulated ring frequency change per 1% of VDD, worst of DC and ripple up to 1 MHz (transistors) | at most 0.15 | 0.0818 | %/% | ss_hot | 0.0543 | 0.0818 | met on the schematic |
| CK and CK_B duty cycle (transistors, buffer bench) | at least 46, at most 54 | 51.316 | % | ss_hot | 48.941 | 51.316 | met on the schematic |
| CK and CK_B duty cycle in the fixed-seed mismatch run (transistors, buffer bench) | at least 46, at most 54 | 52.123 | % | ss_hot sample 19 | 48.026 | 52.123 | met on the schematic |
| Tracking loop bandwidth with injection off, at 70 and 100 MHz references (model) | at least 1, at most 2 | 7.698 | MHz | ff_cold | 4.595 | 7.698 | missed on the schematic |
| Integrated random jitter 10 kHz to 50 MHz at 800 MHz, an estimate from ISF and device noise (model) | at most 8 |  | ps |  |  |  | not measured |
| Stretch: integrated random jitter estimate (model) | at most 6 |  | ps |  |  |  | not measured (stretch) |
| Lost or extra CK cycles over a -40 to 125 C ramp in 1 ms (model) | at most 0 | 0 | cycles | tt | 0 | 0 | met on the schematic |
| Band changes made by drift tracking during the ramp (model) | at least 1 | 0 |  | tt | 0 | 0 | missed on the schematic |
| Largest phase excursion at the PFD over the ramp (model) | at most 150 | 7.4 | ps | ff_cold | 6.4 | 7.4 | met on the schematic |
| Stretch: largest phase excursion over the ramp (model) | at most 75 | 7.4 | ps | ff_cold | 6.4 | 7.4 | met on the schematic (stretch) |
| The C driver brings the model from reset to lock through DPI | at least 1 |  |  |  |  |  | not measured |
| The C driver reports failure for a reference that no band can reach (model) | at least 1 |  |  |  |  |  | not measured |
| Largest \|vring - vctrl\| over every band and vctrl of the ring bench, averaged over the window that gives each frequency (transistors, ring bench) | at most 2 | 1.129 | mV | ff_cold | 0.753 | 1.129 | met on the schematic |
| Largest change of the ring frequency between the two successive windows read at each band and vctrl of the ring bench (transistors, ring bench) | at most 0.1 | 0.0837 | % | tt | 0.0755 | 0.0837 | met on the schematic |
| Least ratio over the bands of the settled frequency at VCTRL_HI to that at VCTRL_LO (transistors, ring bench) | at least 1.2 | 2.895 |  | ss_hot | 2.895 | 3.175 | met on the schematic |
| Largest ratio over the bands of the settled frequency at VCTRL_HI to that at VCTRL_LO (transistors, ring bench) | at most 1.5 | 3.394 |  | tt | 3.083 | 3.394 | missed on the schematic |
| Least rejection of VDD at vring from DC to 1 MHz, at both window thresholds and the hold level, behind the package (transistors, pushing bench) | at least 40 | 37.9 | dB | ss_hot | 37.9 | 42.8 | missed on the schematic |
| CK and CK_B duty cycle at the low end of the output range (transistors, buffer bench) | at least 46, at most 54 | 50.99 | % | ss_hot freq=560000000.0 | 49.064 | 50.99 | met on the schematic |
| UP and DN overlap at zero phase error, long enough against the dead zone and short enough for the static error (transistors, pfd bench) | at least 150, at most 400 | 191.8 | ps | ff_cold | 191.8 | 326.85 | met on the schematic |
| UP against DN current over vctrl 0.8 to 1.35 V in bands 0 and 7 (transistors, pump bench) | at most 3 | 0.059726 | % | ss_hot | 0.009745 | 0.059726 | met on the schematic |
| Charge into vctrl with the pump disabled, at vctrl 1.08 V (transistors, pump bench) | at most 3.5 | 0.013 | nA | ss_hot | 0.00054 | 0.013 | met on the schematic |
| Injection switched on half a ring period off, on the other crossing of stage 1 at 100 MHz: 1 if the loop ends there with injection still on and no loss of lock flagged (model) | at most 0 | 0 | runs | tt | 0 | 0 | met on the schematic |
