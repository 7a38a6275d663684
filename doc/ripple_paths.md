Written by `make ripple-paths` (analysis/ripple_paths.py) from one `signoff sim` run of the ripple_paths and ripple benches.

# Supply ripple by path

We split the 1.2 V core supply of the whole DAC into its three paths and put 50 mV at 1 MHz on one path at a time, with the other two quiet. Inside the bias block VDD feeds only the RC filter of VDDF, which supplies the switch drivers, the clamp diodes and the gate of the IBG cascode. The protection block's VDD pin reaches only wiring capacitance in its extracted layout, and the logic levels are the set controls into the 19 switch drivers. `benches/ripple_paths.sp` wires the blocks as `dac_core` does, apart from the split supplies, with the unit array and the protection block from their extracted layouts and the bias block and drivers as schematics.

Each figure is the magnitude of the IOUT current at 1 MHz from a small-signal AC run, with the switches static at the code and the electrode's 1 kOhm and 5 pF in place (1 LSB = 1 uA). The AC row of all paths drives the three together in phase, as one supply does. The transient row is the ripple bench at the same corner, which runs the logic in the loop and takes the largest deviation over five ripple periods.

| code | path | tt | slow | fast |
|---|---|---|---|---|
| 128 | bias block VDD, through VDDF | 0.0043 | 0.015 | 0.0036 |
| 128 | protection block VDD | 0 | 0 | 0 |
| 128 | logic levels into the drivers | 7.3e-06 | 3.2e-05 | 8.7e-05 |
| 128 | all paths together, AC | 0.0043 | 0.015 | 0.0037 |
| 128 | ripple bench, transient | 0.0043 | 0.015 | 0.0037 |
| 255 | bias block VDD, through VDDF | 0.0066 | 0.026 | 0.0069 |
| 255 | protection block VDD | 0 | 0 | 0 |
| 255 | logic levels into the drivers | 2.7e-05 | 0.00014 | 0.00039 |
| 255 | all paths together, AC | 0.0066 | 0.026 | 0.0073 |
| 255 | ripple bench, transient | 0.0066 | 0.027 | 0.0074 |
