| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 kHz at tt, whole circuit (transistors) | at least 19.2, at most 20.2 | 19.642 | dB | tt | 19.642 | 19.642 | met on the schematic |
| Gain at 1 kHz, whole circuit (transistors; the gain stage's core extracted once drawn) | at least 19.2, at most 20.2 | 19.617 | dB | ss_cold | 19.617 | 19.642 | met on the schematic |
| Enable to output within 2 mV of final, 20 mV differential DC input (transistors) | at most 100 | 74.681 | us | ss_cold | 74.68 | 74.681 | met on the schematic |
| Gain-stage OTA differential loop phase margin, hold phase (schematic) | at least 60 | 89.597 | deg | ff_hot | 89.597 | 89.711 | met on the schematic |
| First biquad integrator OTA differential loop phase margin, hold phase (schematic) | at least 60 | 61.372 | deg | tt | 61.372 | 61.616 | met on the schematic |
| Second biquad integrator OTA differential loop phase margin, hold phase, SAR load (schematic) | at least 60 | 72.007 | deg | ff_hot | 72.007 | 76.135 | met on the schematic |
| Worst common-mode feedback loop phase margin of the three OTAs, hold phase (schematic) | at least 60 | 70.983 | deg | tt | 70.983 | 73.051 | met on the schematic |
| Beta-multiplier bias, power-down release to reference current within 5% of final (transistors) | at most 20 | 1.445 | us | ss_cold | 1.0553 | 1.445 | met on the schematic |
| Beta-multiplier bias enabled during a 100 us supply ramp, ramp end to within 5% of final (transistors) | at most 20 | 0 | us | tt | 0 | 0 | met on the schematic |
| Reference current after the supply-ramp start-up, proving the non-zero state (transistors) | at least 0.1 | 0.39761 | uA | ss_cold | 0.39761 | 0.6714 | met on the schematic |
| Active power, avdd plus dvdd, averaged over 16 clocks after ready (transistors) | at most 80 | 46.553 | uW | tt | 46.553 | 46.553 | met on the schematic |
| Power-down avdd current, clock stopped, taken from a transient (transistors) | at most 200 | 16.262 | nA | ff_hot | 16.262 | 16.262 | met on the schematic |
| Input-referred noise, 250 Hz to 5 kHz, estimate from .noise plus kT/C (schematic) | at most 50 | 27.613 | uV | tt | 27.613 | 27.613 | met on the schematic |
| Gain at 1 kHz with mismatch, whole circuit, 8 fixed-seed samples at tt (transistors) | at least 19.2, at most 20.2 | 19.623 | dB | tt sample 6 | 19.623 | 19.649 | met on the schematic |
| Wake-up with mismatch, output within 2 mV of final, 8 fixed-seed samples at tt (transistors) | at most 100 | 74.681 | us | tt sample 1 | 74.68 | 74.681 | met on the schematic |
| High-pass corner at code 8, untrimmed (model) | at least 237.5, at most 262.5 | 239.57 | Hz | ss_cold | 239.57 | 258.95 | met on the schematic |
| Low-pass corner at code 8, untrimmed (model) | at least 4750, at most 5250 | 5018 | Hz | ss_cold | 5016.5 | 5018 | met on the schematic |
| THD at 1 kHz, 1.6 Vpp differential output (model) | at most -55 | -66.159 | dB | ff_hot | -79.112 | -66.159 | met on the schematic (stretch) |
| Model against transistors, gain at 1 kHz, absolute difference | at most 0.3 | 0.05126 | dB | ss_cold | 0.0024938 | 0.05126 | met on the schematic |
| Sequencer self-checking bench around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer routed with the stock OpenROAD flow, router violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 17.37 | ns | tt | 17.37 | 17.37 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.1706 | ns | tt | 0.1706 | 0.1706 | met |
| High-pass corner at code 8, untrimmed, from the gain stage's decay per leak event after an input step (transistors) | at least 237.5, at most 262.5 | 238.67 | Hz | ss_cold | 238.67 | 261.28 | met on the schematic |
