| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| -3 dB frequency of pad to out into 10 pF | at least 7 | 16.93 | MHz | ss_hot_high_5v5 | met on the schematic |
