| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| signal-dependent memory error | at most 100 | 60.5 | nA | ss_cold | 20 | 60.5 | met |
| held output resistance at 10 uA | at least 50 | 55.25 | Mohm | tt | 55.25 | 120 | met |
| output compliance | at most 0.6 | 0.6001 | V | ss_cold | 0.5 | 0.6001 | missed |
| channel area | at most 20000 | 18000 | um2 | the bounding box of channel | 18000 | 18000 | met (stretch) |
| sample switch on-resistance over the copy range of x | at most 72 | 11.2 | kohm | tt | 9.1 | 11.2 | met (stretch) |
| Monte Carlo yield on the memory error row | at least 0.95 | 1 | fraction | tt, mean of 40 samples | 1 | 1 | met |
