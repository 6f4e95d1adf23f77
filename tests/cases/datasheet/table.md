| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least -3 dB bandwidth over every gain setting of the ac bench | at least 0.8 | 0.6141 | GHz | ss_1v08_m40 | 0.6141 | 1.5225 | missed |
