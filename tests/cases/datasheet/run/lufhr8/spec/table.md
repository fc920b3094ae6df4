| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain | at least 18 | 19.25 | dB | tt | 19.25 | 22.75 | met |
| HR3 | at least 35 | 43.6 | dB | tt | 43.6 | 52.4 | met |
| HR5 | at least 35 | 53.8 | dB | tt | 53.8 | 66.8 | met |
| HR3 under mismatch | at least 32 | 42.25 | dB | tt | 42.25 | 47 | met |
| Supply power at typical | at most 5 | 4.71 | mW | tt | 4.71 | 4.71 | met |
| DSB noise figure | at most 12 | 12.5 | dB | tt | 10.25 | 12.5 | missed |
| Model gain against the transistors | at most 1 | 0.5 | dB | tt | 0.125 | 0.5 | met |
| Sequencer bench mismatches | at most 0 |  |  | tt |  |  | not measured |
| HR3 of 40 dB under mismatch | at least 40 | 42.25 | dB | tt | 42.25 | 47 | met (stretch) |
| Baseband pole | at least 31, at most 53 | 31.6 | MHz | tt | 31.6 | 52.4 | met |
