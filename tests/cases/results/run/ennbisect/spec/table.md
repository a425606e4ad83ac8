| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 256-code ramp on the model | at most 0.5 | 0.032 | LSB | tt | 0.03 | 0.032 | met on the schematic |
| 256-code ramp on the model | at most 1 | 0.037 | LSB | tt | 0.03 | 0.037 | met on the schematic |
| window width | at least 1.76 | -2.31 | mV | ss_cold vcm=0.1 sample 7 | -2.31 | 10.31 | pending |
