# VSS return of the drawn array

Written by `make vss-return` from `signoff sim layout/vss_return.toml array_vss --corner tt,slow,fast -j 3 --out build/vss_return`, on the extracted array with wire resistance.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest piece of the array's VSS net at full scale with wire resistance, against 0.1 mV, which is 0.1 % of a unit's current at gm/ID 10 | at most 0.1 | 0.08607 | mV | fast | 0.085368 | 0.08607 | met |
| full-scale current of the array with wire resistance, core nodes at 0.5 V | at least 250, at most 260 | 253.34 | uA | slow | 253.34 | 255.41 | met |
