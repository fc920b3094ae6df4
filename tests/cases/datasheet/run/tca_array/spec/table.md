| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HR3 of the array | at least 32 | 42.7 | dB | tt | 42.7 | 48.5 | met |
