Written by `make ramp-reference` (analysis/ramp_reference.py) from one `signoff sim` run of the ramp bench.

# Ramp against its fine-step reference

CI runs the ramp bench with a 100 ns maximum step and `xtrtol` at 70. The reference is the same deck with `fine_steps=1`, which brings back the first cut's 10 ns maximum step and the trtol of 1 that ngspice forces on a deck with XSPICE devices. Both run the whole DAC with the unit array and the protection block extracted, the bias block, the switch drivers and the logic-output buffers as schematics, and the logic in the loop through d_cosim.

Each code current is the mean over the last 50 ns of its 500 ns period, as in the `ramp_typical` and `ramp_corners` rows. We take the difference of each code's current from the reference's and divide it by the reference's endpoint LSB.

The run: `signoff sim signoff/sustain_sink.toml ramp --corner tt --samples 0 --at fine_steps=0,1 -j 2 --out build/ramp_reference`.

| figure | CI deck | reference |
|---|---|---|
| endpoint \|INL\| | 0.0779 LSB at code 136 | 0.0780 LSB at code 136 |
| \|DNL\| | 0.0363 LSB at code 248 | 0.0365 LSB at code 248 |
| code 0 | 0.2717 uA | 0.2717 uA |
| code 255 | 254.5005 uA | 254.5004 uA |
| LSB | 0.99698 uA | 0.99698 uA |

The largest difference of a code current is +0.00010 LSB at code 255, within the 0.002 LSB that the CI deck must hold.
