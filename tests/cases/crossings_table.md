| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency of pad to out into 10 pF | at least 7 | 16.93 | MHz | ss_hot_high_5v5 | 16.93 | 24.87 | met on the schematic |
| out \| out_ref at code 16 | at most 3.5 | 0.4206 | mV | ss_hot_high_4v5 | 0.04458 | 0.4206 | met on the schematic |
| offset at code 16 with trimh low | no limit |  | mV |  |  |  | not measured (stretch) |
