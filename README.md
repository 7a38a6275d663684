# sustain-sink

sustain-sink is an 8-bit current-steering sink DAC for a wearable nerve stimulator on IHP SG13G2. It sinks 0 to 255 uA in 1 uA steps from an electrode held anywhere from 1.2 V up to VDDH (3.0 to 3.6 V). The converter core is built from sg13_lv devices on a 1.2 V supply. A pair of sg13_hv stacks stands between that core and the electrode, with bleeder currents and a replica gate bias that keep the core nodes below 1.0 V at every code, so no high-voltage driving amplifier is needed.

This is the first cut: every block exists as transistors, the logic runs in the loop through Icarus co-simulation, and every bench prints its figures. Nothing is drawn yet.

## Block diagram

```
 CODE[7:0],CLK,RST_N        VDD (1.2 V)                          VDDH (3.0-3.6 V)    IOUT (electrode)
        |                      |                                       |                  |
 +------v-------+   19   +-----v------+  SWO/SWD  +--------------+ CORE_OUT  +-----------v----------+
 | sink_logic   |------->| switch_    |---------->| unit_array   |---------->| protection           |
 | register +   | D[18:0]| driver x19 |   19+19   | 15 x 16 uA   | CORE_DUMP | hv output stack      |
 | 4-to-15 dec. |        +-----^------+           | 8,4,2,1 uA   |---------->| hv dump stack        |--> VDDH
 +--------------+              | VDDF             +------^-------+           | bleeders, clamps     |
                     IREF 16 uA +---+----------+ VBN,VBC |                   | VGH and VSH bias     |
                     ---------->| cascode_bias |---------+-------------------+----------------------+
                                +--------------+            VBN, IBG, VDDF
```

| block | file | job |
|---|---|---|
| unit_array | spice/unit_array.spice | 15 unary 16 uA cells of four 4 uA units each, binary 8, 4, 2 and 1 uA cells from the same unit, lv cascodes, switch pairs, dummies |
| cascode_bias | spice/cascode_bias.spice | VBN and VBC from IREF through a cascode replica and a kit resistor, the 16 uA IBG sink, the RC-filtered VDDF |
| switch_driver | spice/switch_driver.spice | cross-coupled NAND driver with a high crossing, one per cell |
| protection | spice/protection.spice | hv output and dump stacks (cascode on VGH, shield on VSH), bleeders, clamp diodes, VGH replica and its VDDF-gated IBG cascode |
| dac_core | spice/dac_core.spice | wiring only |
| sink_logic | rtl/sink_logic.sv | 4-to-15 thermometer decoder ahead of a 19-bit register, reset released through a two-stage synchroniser |

## Results

Every figure below comes from the schematic (no layout is drawn yet), from one `signoff run signoff/sustain_sink.toml` in a clean clone through `.ci/run`. The corners are typical (tt, 1.2 V, 27 C, VDDH 3.3 V), slow (ss, 1.08 V, -20 C, VDDH 3.0 V) and fast (ff, 1.32 V, 85 C, VDDH 3.6 V), and a row that names its own VDDH or temperature runs there at every corner. The full table is written to `build/signoff/sustain_sink/spec/table.md` by each run.

| row | bench | limit | typical | slow | fast |
|---|---|---|---|---|---|
| core node, all codes, VDDH and IOUT 3.6 V | core_node | at most 1.0 V | 0.76 V | 0.76 V | 0.77 V |
| zero-code current at 85 C, VDDH 3.6 V | zero_code | at most 0.5 uA | 0.28 uA | 0.27 uA | 0.30 uA |
| full-scale change, IOUT 1.2 V to 3.6 V | compliance | at most 0.25 LSB | 0.016 LSB | 0.016 LSB | 0.019 LSB |
| ripple at code 128 | ripple | at most 0.1 LSB | 0.004 LSB | 0.014 LSB | 0.004 LSB |
| ripple at code 255 | ripple | at most 0.1 LSB | 0.007 LSB | 0.026 LSB | 0.007 LSB |
| settling, code 0 to 255 | settle | at most 250 ns | 33 ns | 34 ns | 33 ns |
| power at code 255 | power | at most 2.0 mW | 0.98 mW | | |
| ramp endpoint INL, logic in the loop | ramp | at most 0.25 LSB | 0.077 LSB | | |
| ramp DNL | ramp | at most 0.5 LSB | 0.036 LSB | 0.034 LSB | 0.058 LSB |
| static INL, all 256 codes | core_node | at most 0.25 LSB | 0.073 LSB | 0.034 LSB | 0.102 LSB |
| full-scale current of the ramp | ramp | 253 to 257 uA | 254.5 uA | 253.9 uA | 255.9 uA |

The model rows (INL and DNL yield, agreement), the logic bench and reset test, the OpenROAD flow and the layout are not built yet, and one power-up rating row is missed at fast. All of them stand in `signoff/pending` with their reasons. A whole `make test` took 1074 s on 8 cores in the last clean-clone run.

## Using it

Two commands do all set-up and work on a fresh machine of this kind:

```
bash .ci/run                 # installs the Python packages, builds the RTL model, runs pytest and signoff run
make typical                 # ramp, settle and ripple benches at typical with the logic in the loop
```

`make typical CODE=0 VDDH=3.6` prints the core output node at one code. `make test` is the test command that CI calls: it runs the pytest suite of the measurement scripts and `signoff run` on each configuration in `signoff/`. `make corners`, `make layout`, `make model` and `make logic` say what is not built yet and exit non-zero.

The project needs the `signoff` command, the project's sign-off tool, on the PATH. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints. The other tools come with the machine image (ngspice 45 with XSPICE, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`), and `.ci/run` installs numpy, scipy, matplotlib and pytest with pip.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit per block |
| rtl/ | logic and the co-simulation wrapper, `rtl/cosim.mk` builds the Icarus model |
| benches/ | plain ngspice decks, one per figure group, and their shared rigs in `benches/include/` |
| analysis/ | measurement scripts that the benches call after ngspice, with tests in `tests/` |
| design/ | gm/ID table generator and the tables it writes |
| signoff/ | the sign-off configuration, the copy of the locked limits and the list of open items |
| doc/ | design review table and design notes |
