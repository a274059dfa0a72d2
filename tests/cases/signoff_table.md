| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the residue amplifier's local loop | at least 60 | 53.3 | deg | ss_cold_hv | 53.3 | 71.2 | missed on the schematic |
| MDAC stage gain, untrimmed, extracted core | at least 1.95, at most 2.05 | 1.981 |  | ff_hot_lv | 1.981 | 1.996 | met on the schematic |
