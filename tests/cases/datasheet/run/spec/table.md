| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC differential gain, outputs loaded by cload per side | at least 18 |  | dB |  |  |  | not measured |
| drain-source voltage of stage 1's tail in the chain, input at the chain's own output level | at least 0.1 | 0.2601 | V | slow | 0.2601 | 0.41268 | met |
| stage 1's input capacitance per side at 1 GHz in the chain, at the chain's own input level (its output common mode) | at most 150 | 255.07 | fF | fast | 228.49 | 255.07 | missed |
| bandwidth of stage 1 into stage 2 over that with every spiral of the chain shorted | at least 1.5 | 0.98576 |  | slow | 0.98576 | 1.0671 | missed (stretch) |
