| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| oscillation frequency at code 1 | at most 100 | 75 | kHz | fast code=1 | 45 | 75 | met on the schematic |
| peak amplitude of Io1 | at least 18, at most 22 | 21.5 | uA | fast code=16 | 18.1 | 21.5 | met on the schematic |
| THD of Io1 | at most 1 | 1.4 | % | fast code=16 | 0.7 | 1.4 | missed on the schematic |
| largest cycle amplitude over the final one, less one | at most 20 | 3.0 | % | fast code=1 | 0.2 | 3.0 | met on the schematic |
| quadrature error | at least -3, at most 3 | 1.2 | deg | typ code=16, 3sigma of 3 samples | -0.5 | 1.2 | met on the schematic |
| DC current of output Io1 | at least -1, at most 1 | -0.9 | uA | typ code=16, 3sigma of 3 samples | -0.9 | 0.8 | met on the schematic |
| frequency of the model against the transistors | at least -3, at most 3 |  | % |  |  |  | not measured |
