# sustain-sink

sustain-sink is an 8-bit current-steering sink DAC for a wearable nerve stimulator on IHP SG13G2. It sinks 0 to 255 uA in 1 uA steps from an electrode held anywhere from 1.2 V up to VDDH (3.0 to 3.6 V). The converter core is built from sg13_lv devices on a 1.2 V supply. A pair of sg13_hv stacks stands between that core and the electrode, with bleeder currents and a replica gate bias that keep the core nodes below 1.0 V at every code, so no high-voltage driving amplifier is needed.

Every block exists as transistors, and the logic runs in the loop through Icarus co-simulation. The unit array and the protection block are drawn with the kit's device PCells, pass DRC and LVS, and every whole-DAC bench runs on their extracted netlists. The bias block, the switch drivers and the logic are still schematics.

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
| unit_array | spice/unit_array.spice | 15 unary 16 uA cells of four 4 uA units each, binary 8, 4, 2 and 1 uA cells from the same unit, lv cascodes, switch pairs, a ring of dummies (drawn) |
| cascode_bias | spice/cascode_bias.spice | VBN and VBC from IREF through a cascode replica and a kit resistor, the 16 uA IBG sink, the RC-filtered VDDF |
| switch_driver | spice/switch_driver.spice | cross-coupled NAND driver with a high crossing, one per cell |
| protection | spice/protection.spice | hv output and dump stacks (cascode on VGH, shield on VSH), bleeders, clamp diodes, 0.4 pF on each core node, the VGH replica with its cascoded PMOS mirror and VDDF-gated IBG cascode, and the rhigh string on VDDH that sets VSH and the mirror cascode gate (drawn) |
| dac_core | spice/dac_core.spice | wiring only |
| sink_logic | rtl/sink_logic.sv | 4-to-15 thermometer decoder ahead of a 19-bit register, reset released through a two-stage synchroniser |

## Results

The figures below come from one `signoff run signoff/sustain_sink.toml` in a clean clone through `.ci/run`. Every whole-DAC bench runs on the extracted netlists of the drawn unit array and protection block (Magic, capacitance only), with the bias block, the switch drivers and the logic as schematics. signoff calls these rows "on the schematic" for that reason. The corners are typical (tt, 1.2 V, 27 C, VDDH 3.3 V), slow (ss, 1.08 V, -20 C, VDDH 3.0 V) and fast (ff, 1.32 V, 85 C, VDDH 3.6 V), and a row that names its own VDDH or temperature runs there at every corner. The full table is written to `build/signoff/sustain_sink/spec/table.md` by each run.

| row | bench | limit | typical | slow | fast |
|---|---|---|---|---|---|
| core node, all codes, VDDH and IOUT 3.6 V | core_node | at most 1.0 V | 0.76 V | 0.76 V | 0.76 V |
| zero-code current at 85 C, VDDH 3.6 V | zero_code | at most 0.5 uA | 0.28 uA | 0.27 uA | 0.30 uA |
| full-scale change, IOUT 1.2 V to 3.6 V | compliance | at most 0.25 LSB | 0.019 LSB | 0.018 LSB | 0.019 LSB |
| ripple at code 128 | ripple | at most 0.1 LSB | 0.004 LSB | 0.015 LSB | 0.004 LSB |
| ripple at code 255 | ripple | at most 0.1 LSB | 0.007 LSB | 0.027 LSB | 0.007 LSB |
| settling, code 0 to 255 | settle | at most 250 ns | 33 ns | 34 ns | 34 ns |
| power at code 255 | power | at most 2.0 mW | 0.98 mW |  |  |
| ramp endpoint INL, logic in the loop | ramp | at most 0.25 LSB | 0.078 LSB |  |  |
| ramp DNL | ramp | at most 0.5 LSB | 0.036 LSB | 0.034 LSB | 0.058 LSB |
| static INL, all 256 codes | core_node | at most 0.25 LSB | 0.074 LSB | 0.034 LSB | 0.102 LSB |
| full-scale current of the ramp | ramp | 253 to 257 uA | 254.5 uA | 253.9 uA | 255.8 uA |
| settling, code 255 to 0 | settle | at most 250 ns | 44 ns | 43 ns | 46 ns |
| CORE_OUT peak, 0 to 255 step | settle | at most 1.0 V | 0.80 V | 0.80 V | 0.81 V |
| CORE_DUMP peak, 255 to 0 step | settle | at most 1.0 V | 0.72 V | 0.72 V | 0.72 V |
| tail after the 0 to 255 step, 3 us later | settle | at most 0.5 LSB | 0.008 LSB | 0.007 LSB | 0.012 LSB |
| largest hv terminal voltage, power-up | powerup | at most 3.0 V | 2.48 V | 2.38 V | 2.70 V |
| largest hv terminal voltage, settle bench | settle | at most 3.0 V | 2.48 V | 2.26 V | 2.71 V |
| IOUT current during power-up | powerup | at most 5 uA | 1.5 uA | 1.1 uA | 2.6 uA |

Power and the ramp INL run at typical only, as the specification sets them.

Mismatch rows run two or three fixed-seed samples at slow and at fast. Every sample held in the run above:

| row | limit | samples | slow | fast |
|---|---|---|---|---|
| core node, all codes | at most 1.0 V | 2 | 0.753 to 0.759 V | 0.760 to 0.767 V |
| zero-code current | at most 0.5 uA | 3 | 0.272 to 0.275 uA | 0.294 to 0.298 uA |
| CORE_OUT peak, 0 to 255 step | at most 1.0 V | 2 | 0.798 to 0.800 V | 0.816 to 0.818 V |
| CORE_DUMP peak, 255 to 0 step | at most 1.0 V | 2 | 0.726 to 0.728 V | 0.725 to 0.728 V |
| largest hv terminal voltage, settle bench | at most 3.0 V | 2 | 2.259 to 2.264 V | 2.708 to 2.714 V |

In the same clean-clone run, the two drawn cells pass their own configurations (`signoff/unit_array.toml` and `signoff/protection.toml`) with zero DRC errors, an LVS match and these rows on their extracted netlists:

| cell | row | limit | typical | slow | fast |
|---|---|---|---|---|---|
| unit_array | endpoint INL of the array alone, mismatch-free | at most 0.25 LSB | 0.028 LSB | 0.031 LSB | 0.034 LSB |
| unit_array | full scale with the core nodes at 0.5 V | 250 to 260 uA | 254.3 uA | 253.7 uA | 255.7 uA |
| protection | highest core node, IOUT and VDDH 3.6 V | at most 1.0 V | 0.76 V | 0.76 V | 0.76 V |
| protection | largest hv terminal voltage | at most 3.0 V | 2.70 V | 2.70 V | 2.70 V |
| protection | stack ionisation, IOUT 1.2 V to 3.6 V at 255 uA | at most 0.02 uA | 0.010 uA | 0.016 uA | 0.005 uA |

Magic extracts 1843 fF of wiring capacitance in the array and 494 fF in the protection block. The planted layout fault in `tests/faults/` draws the top unit of the VSH string at half its length. The hv rating row of the protection block catches it (LVS also reports the length).

We also ran each block's shortest benches once at the crossings of the specification's ranges (`make corners`, outside CI): slow process at 85 C, fast process hot and cold at 1.08 V, sf and fs at 85 C with 1.08 V and VDDH 3.6 V, and the passives against the transistors (wcs with ff, bcs with ss). Every row held there. The tightest figures were the core node at 0.84 V and the CORE_OUT peak of the full-scale step at 0.88 V, both at ss and 85 C with 1.08 V, and the stack ionisation at 0.016 uA at ss and -20 C. `corners/crossings.md` has every figure.

The rating rows check VGS, VGD, VDS and VGB of every hv device against the kit's 3.0 V. They leave out drain to body and source to body of the hv NMOS devices. The kit's model card for sg13_hv_nmos gives VDB_MAX and VSB_MAX of 1.6 V beside VDS_MAX of 3.0 V, and a bulk NMOS whose drain is the electrode pin sees VDDH to its body by construction, so the output and dump stacks cannot meet those two figures. `doc/design_review.rst` records the same exclusion.

VDDH must take at least 100 ns to rise from 0 V to 3.6 V while VDD is down. A 10 ns edge puts 3.1 V across the mirror cascode for a few nanoseconds (see `doc/design_review.rst`, case F1).

The model rows (INL and DNL yield, agreement), the logic bench and reset test and the OpenROAD flow are not built yet. They stand in `signoff/pending` with their reasons. A whole `make test` took 1979 s (33 minutes) on 8 cores in the last clean-clone run.

## Layout

One gdstk script, `layout/core.py`, draws both cells from the kit's PCells and writes their GDS to `build/layout/`. The unit array places the four units of each unary cell in the four quadrants around the array centre, spreads the binary units the same way, and rings the active units with dummies. The protection block draws the output and dump stacks as mirrored twins with the VGH replica finger beside the output cascode. The pictures come from `make plots`.

| cell | size | picture |
|---|---|---|
| unit_array | 208.5 um by 147.2 um | `doc/unit_array_layout.png` |
| protection | 84.9 um by 129.5 um | `doc/protection_layout.png` |

## Using it

Two commands do all set-up and work on a fresh machine of this kind:

```
bash .ci/run                 # installs the Python packages, builds the RTL model, runs pytest and signoff run
make typical                 # ramp, settle and ripple benches at typical with the logic in the loop
```

`make typical CODE=0 VDDH=3.6` prints the core output node at one code. `make test` is the test command that CI calls: it runs the pytest suite of the measurement scripts and `signoff run` on each configuration in `signoff/`. `make layout` draws both cells and runs their own configurations (DRC, LVS and the block benches on the extracted netlists). `make corners` runs the crossing benches from the configurations in `corners/`, outside CI, and rewrites `corners/crossings.md`. `make noise` runs the output noise bench at typical, slow and fast. It is an estimate from ngspice's .noise with the switches held at each code, because ngspice has no periodic noise analysis. `make ripple-paths` runs the supply ripple of each path beside the ripple bench at the same corners and rewrites `doc/ripple_paths.md`. Neither target runs in CI. `make model` and `make logic` say what is not built yet and exit non-zero.

The project needs the `signoff` command, the project's sign-off tool, on the PATH. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints. The other tools come with the machine image (ngspice 45 with XSPICE, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Magic, Netgen and KLayout with its Python module), and `.ci/run` installs numpy, scipy, matplotlib, pytest and gdstk with pip.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit per block |
| rtl/ | logic and the co-simulation wrapper, `rtl/cosim.mk` builds the Icarus model |
| benches/ | plain ngspice decks, one per figure group, and their shared rigs in `benches/include/` |
| analysis/ | measurement scripts that the benches call after ngspice, with tests in `tests/` |
| design/ | gm/ID table generator and the tables it writes |
| layout/ | the gdstk script of the drawn cells and the script that plots them |
| signoff/ | the sign-off configurations (whole DAC and each drawn cell), the copies of the locked limits and the list of open items |
| corners/ | the crossing corners, their configurations, the table script and the last crossing results |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| doc/ | design review, design notes and the layout pictures |
