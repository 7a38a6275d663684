Written by `make agreement-check` (python3 -m model.agreement_check --record) from the run of
`signoff sim signoff/sustain_sink.toml agreement_check --corner tt -j 1 --out build/agreement_check`.
Both methods ran the whole DAC on the same mismatch-free netlist at tt, with the unit array and the
protection block extracted and the bias block and the 19 switch drivers as schematics. The staircase
holds where each difference is at most 0.002 LSB (1 LSB = 1 uA).

| steps | largest difference (LSB) | where | held |
|---|---|---|---|
| every cell off and each cell alone, 20 steps | 0.0000002 | cell 0 alone | yes |
| codes 0 to 255 | 0.0000103 | code 249 | yes |

| method | deck | run time on one core (s) |
|---|---|---|
| operating points, alter and op | benches/agreement_op.sp | 255 |
| transient staircase | benches/agreement.sp | 74 |
