# sustain-sink

sustain-sink is an 8-bit current-steering DAC for a wearable nerve stimulator on IHP SG13G2. It sinks 0 to 255 uA in 1 uA steps from an electrode held anywhere from 1.2 V up to VDDH (3.0 to 3.6 V), and in source polarity it returns the same current into the electrode through an hv PMOS mirror, so one pin drives both phases of a charge-balanced biphasic pulse. A standby input turns every current off between pulses. The converter core is built from sg13_lv devices on a 1.2 V supply. A pair of sg13_hv stacks stands between that core and the electrode, with bleeder currents and a replica gate bias that keep the core nodes below 1.0 V at every code, so no high-voltage driving amplifier is needed.

Every block exists as transistors, and the logic runs in the loop through Icarus co-simulation. All four analog blocks, the unit array, the cascode bias, the switch driver and the protection block, are drawn with the kit's device PCells and pass DRC and LVS in configurations of their own. Every whole-DAC bench runs on their extracted netlists, with the logic buffers as the kit's cells at transistor level. The polarity block and the source mirror of the sourcing polarity are schematics. A Python model takes its parameters from block runs at each corner and gives the INL yield over 1000 mismatch samples, and the logic goes through the kit's stock OpenROAD flow.

## Block diagram

```
 CODE,POL,STBY,CLK,RST_N    VDD (1.2 V)                          VDDH (3.0-3.6 V)    IOUT (electrode)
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
| cascode_bias | spice/cascode_bias.spice | VBN and VBC from IREF through a cascode replica and a kit resistor, the 16 uA IBG sink, the RC-filtered VDDF, and the standby switches that pull VBN and VBC to VSS (drawn) |
| switch_driver | spice/switch_driver.spice | cross-coupled NAND driver with a high crossing, one per cell |
| protection | spice/protection.spice | hv output and dump stacks (cascode on VGH, shield on VSH), bleeders, clamp diodes, 0.4 pF on each core node, the VGH replica with its cascoded PMOS mirror and VDDF-gated IBG cascode, and the rhigh string on VDDH with a MIM across each unit that sets VSH and the mirror cascode gate (drawn) |
| polarity | spice/polarity.spice | passes VGH to the output cascode (VGO) in sink polarity or to the source stack's cascode (VGR) in source polarity, and holds the other gate at VSS (schematic) |
| source_mirror | spice/source_mirror.spice | the source stack, twin of the output stack, from CORE_OUT to the diode of a cascoded 1:1 hv PMOS mirror on VDDH that returns the array's current to IOUT, with a compensated rhigh divider for its gates (schematic) |
| dac_core | spice/dac_core.spice | wiring only |
| sink_logic | rtl/sink_logic.sv | 4-to-15 thermometer decoder ahead of a 19-bit register, reset released through a two-stage synchroniser, the polarity register POL_Q, which changes only while code 0 is loaded and keeps the codes and STBY samples of a change waiting in a four-sample history, and the standby register STBY_Q, the DAC's STBY, which rises one clock after STBY has loaded code 0 and falls with the first live code |

## Results

`doc/datasheet.rst` holds the results table, with every row of the specification and of the project at each corner, and the main curves. It names the run behind each figure and says whether the figure comes from the model, from the whole DAC on the extracted core, from a drawn block alone or from the logic. In short, from the whole run of commit 1313912 in a clean clone, where the extracted core is the whole DAC with the four drawn analog blocks (unit array, cascode bias, switch drivers and protection block) from their extraction and the polarity block and the source mirror as schematics:

| row | limit | worst over the corners | from |
|---|---|---|---|
| core node, all codes, VDDH and IOUT 3.6 V | at most 1.0 V | 0.77 V | extracted core |
| zero-code current at 85 C, either polarity | at most 0.5 uA | 0.30 uA | extracted core |
| full-scale change, IOUT 1.2 V to 3.6 V | at most 0.25 LSB | 0.019 LSB | extracted core |
| ripple at codes 128 and 255 | at most 0.1 LSB | 0.027 LSB | extracted core |
| settling, code 0 to 255 | at most 250 ns | 40 ns | extracted core |
| power at code 255, typical | at most 2.0 mW | 0.99 mW | extracted core |
| INL yield of 1000 model samples | at least 99 % | 100 % in all six samples | model |
| model against transistors, largest INL difference | at most 0.15 LSB | 0.038 LSB | model and extracted core |
| mid-scale carry glitch, 127 to 128 and back | at most 0.25 pC | 0.011 pC | extracted core |
| hv rating during a 10 ns VDDH edge, either supply order, rising or falling | at most 3.0 V | 2.76 V | extracted core |
| largest IOUT current while the supplies come up, and from 100 ns after a 10 ns VDDH edge | at most 5 uA | 4.7 uA | extracted core |
| source against sink at codes 1, 16, 128 and 255, beyond 1 % plus 0.25 LSB | at most 0 uA | -0.26 uA | extracted core |
| source compliance, IOUT 0.2 V to VDDH - 1.0 V | at most 0.25 LSB | 0.039 LSB | extracted core |
| biphasic pulse at full scale, residual charge | at most 1 % | 0.054 % | extracted core |
| biphasic pulse with no gap from rest in its second phase's polarity, residual charge, typical | at most 1 % | 0.094 % | extracted core |
| source step settling, code 0 to 255 | at most 250 ns | 50 ns | extracted core |
| polarity change at code 0, charge into the electrode | at most 1 pC | 0.20 pC | extracted core |
| power at code 255 in source polarity, typical | at most 2.0 mW | 1.83 mW | extracted core |
| source within 1 % of sink at full scale, 1000 model samples with the mirror's measured sigma | at least 99 % | 100 % in all six samples | model |
| standby power at 85 C, IREF off, either polarity | at most 10 uW | 8.5 uW | extracted core |
| IOUT leakage in standby at 85 C, IOUT 0 V to VDDH, either polarity | at most 0.05 uA | 0.0015 uA | extracted core |
| hv rating in standby, IREF off and on, IOUT at VDDH | at most 3.0 V | 2.70 V | extracted core |
| charge into the electrode entering or leaving standby at code 0 | at most 1 pC | 0.25 pC | extracted core |
| wake from STBY falling to code 255 within 0.5 LSB | at most 1000 ns | 2453 ns, unmet (`signoff/pending`) | extracted core |
| IBG at typical | 15.5 to 16.5 uA | 16.36 uA | extracted bias block |
| switch-gate crossing at typical | at least 0.8 V | 0.86 V | extracted switch driver |

Every row is met in both polarities and in standby but one. The wake from standby to full scale takes 2.3 to 2.5 us against 1 us, and `signoff/pending` keeps it with its three recorded attempts, so `signoff run` of the whole DAC ends SIGNOFF OPEN, not SIGNOFF PASS. The same list holds the source mirror's pole against its budget and two misses at the crossings. The four drawn cells pass their own configurations with zero DRC errors and an LVS match. The logic passes its bench and reset test, and the stock OpenROAD flow routes it with no violation and no negative slack at 10 ns. Seven planted faults, two in the circuits, one in the layout and four in the logic, each fail their row in `signoff run`.

A whole `make test` took 993 s (16.6 minutes) of wall time in that run, on this machine's 8 cores with nothing else running, and its simulation and tool runs added up to 99.8 minutes, so a 2-core machine needs about 50 minutes. The targets are 25 minutes of wall time and 160 minutes of summed run time. `doc/ci_time.md` gives the minutes of every run. The clean-clone run of commit 9e5a4d1 had taken 18.4 minutes, and those of commits 0d1ca7a and 9218a12 48 and 50 minutes, on the same 8 cores. The agreement and core-node benches now step the codes as one transient staircase each in place of 256 operating points with gmin stepping, and the ramp, ripple, power and power-up benches take longer time steps or ngspice's default truncation tolerance where their figures stay put (`doc/design_notes.rst`).

We also ran each block's shortest benches once at the crossings of the specification's ranges (`make corners`, outside CI, on the circuits of commit 1ddf5d6): slow process at 85 C, fast process hot and cold at 1.08 V, sf and fs at 85 C with 1.08 V and VDDH 3.6 V, and the passives against the transistors (wcs with ff, bcs with ss). The sink rows, the source rows, the biphasic pulse and the standby rows held there on the extracted core, apart from the wake row, which misses at every corner, and two exceptions that `signoff/pending` lists. The power-up bench drew 5.42 uA through IOUT at ff_cold_low and 5.30 uA at ff_passive_wcs against the 5 uA row, the charge of the source mirror's output side during the 1 us ramps, and the standby bench found no operating point in sink polarity at ss_passive_bcs. The tightest figures besides were the core node over the codes at 0.84 V and the CORE_OUT peak of the full-scale step at 0.88 V, both at ss and 85 C with 1.08 V, and the source output cascode's drain to source at 2.80 V with IOUT at 0.2 V. The largest hv figure of any VDDH edge was 2.76 V. `corners/crossings.md` has every figure.

The rating rows check VGS, VGD, VDS and VGB of every hv device against the kit's 3.0 V. They cover the ten devices of the protection block, the six of the source mirror and the four of the polarity block, whose pass PMOS sit in wells on VGH. The POL_N and POL_B inverter outputs of the polarity block count among the lv nodes. The rows leave out drain to body and source to body. The kit's model cards for sg13_hv_nmos and sg13_hv_pmos give VDB_MAX and VSB_MAX of 1.6 V beside VDS_MAX of 3.0 V, and a bulk NMOS whose drain is the electrode pin sees VDDH to its body by construction, as does the source output cascode in its VDDH well, so the output, dump and source stacks cannot meet those two figures. `doc/design_review.rst` records the same exclusion.

VDDH has no rise-time condition. A MIM across each unit of the rhigh string makes it a compensated divider, so VSH and VPC keep their shares of VDDH through a 10 ns edge (`doc/design_review.rst`, cases F1 and E1). The `powerup` bench steps VDDH between 0 V and 3.6 V in 10 ns in both supply orders, rising with VDD down and rising and falling with VDD settled, and the row `powerup_edge_hv_rating` holds the largest hv figure of every edge to 3.0 V. The mirror cascode takes its gate from the lowest tap, so with VDD up the largest figure is the output shield's gate to body, 2.76 V at most in the run of commit 9e5a4d1 on the extracted core. Edges faster than 10 ns were not simulated.

## Layout

Two gdstk scripts draw the cells from the kit's PCells and write their GDS to `build/layout/`. `layout/core.py` draws the unit array and the protection block, and `layout/leaf.py` the bias block and the switch driver with the same helpers. The unit array places the four units of each unary cell in the four quadrants around the array centre, spreads the binary units the same way, and rings the active units with dummies. Each row's VSS bus fills the row and joins a TopMetal1 ring at both of its ends, the VSS port sits on that ring, and a VSS line runs between the CORE_OUT and CORE_DUMP trunks. The protection block draws the output and dump stacks as mirrored twins with the VGH replica finger beside the output cascode. The largest divider capacitor stands above the IBG pair and the mirror, and the other three form a column at the right edge. The cascode bias fills a 3 by 3 grid with the eight MIMs of the VDDF capacitor and puts the rppd string and the VBN and VBC capacitors in the ninth place. Above the grid, its replica and IBG units share one row in the pattern r g r g g r g r between two dummies, drawn as the array's unit in the array's orientation, with the replica cascode at the right end. A row above it holds the two standby switch stacks, each terminal on a Metal2 stub up to a Metal3 track of its net. The switch driver is one slice of the array tall, with its outputs on the left at the heights of a slice's SWO and SWD lines, so a column of 19 drivers meets the array's gate lines level. Its two NAND halves are one cell placed twice, mirrored about the axis between the outputs, and the input inverter stands to their right. The pictures come from `make plots`.

| cell | size | picture |
|---|---|---|
| unit_array | 209.5 um by 147.2 um | `doc/unit_array_layout.png` |
| protection | 117.1 um by 129.5 um | `doc/protection_layout.png` |
| cascode_bias | 234.2 um by 262.3 um | `doc/cascode_bias_layout.png` |
| switch_driver | 5.1 um by 7.7 um | `doc/switch_driver_layout.png` |

## Using it

Two commands do all set-up and work on a fresh machine of this kind:

```
bash .ci/run                 # installs the Python packages, builds the RTL model, runs pytest and signoff run
make typical                 # ramp, settle and ripple benches at typical with the logic in the loop
```

`make typical CODE=0 VDDH=3.6` prints the core output node and the current at one code, and `make typical POL=source CODE=255` does the same in source polarity with IOUT at VCM, where it prints the sourced current as `source_ua`. `make test` is the test command that CI calls: it runs the pytest suite of the measurement scripts and `signoff run` on each configuration in `signoff/`. `make layout` draws the cells and runs their own configurations (DRC, LVS and the block benches on the extracted netlists). `make corners` runs the crossing benches from the configurations in `corners/`, outside CI, and rewrites `corners/crossings.md`. `make noise` runs the output noise bench at typical, slow and fast. It is an estimate from ngspice's .noise with the switches held at each code, because ngspice has no periodic noise analysis. `make ripple-paths` runs the supply ripple of each path beside the ripple bench at the same corners and rewrites `doc/ripple_paths.md`. Neither target runs in CI. `make ramp-reference` runs the ramp at typical with the first cut's 10 ns step and trtol of 1 beside the CI deck, rewrites `doc/ramp_reference.md`, and fails when a code current of the CI deck is more than 0.002 LSB from the reference. It runs outside CI too. `make model` runs the model bench with two samples at each corner, each drawing 1000 arrays, sweeps the INL yield against the unit sigma, and rewrites `model/results.md` and `doc/model_yield.png`. `make agreement-check` runs the agreement bench's transient staircase beside the op loop it replaced, on the mismatch-free netlist at tt outside CI, and rewrites `model/agreement_check.md`. `make logic` runs the decoder bench and the reset test in Icarus (`make logic-bench`) and the stock OpenROAD flow (`make flow`). `make vss-return` extracts the drawn array with wire resistance at the three corners, outside CI, and rewrites `doc/vss_return.md` with the highest piece of its VSS net at full scale. `make datasheet RUN=folder` writes the datasheet's results table and curves from the build folder of a whole run, and `make ci-time RUN=folder` writes `doc/ci_time.md`, the minutes of every run in it, from the same folder and the output of its `.ci/run` (`CI_LOG`, by default `folder/ci.log`).

The project needs the `signoff` command, the project's sign-off tool, on the PATH. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints. The other tools come with the machine image (ngspice 45 with XSPICE, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Magic, Netgen, KLayout with its Python module, OpenROAD, Yosys and the OpenROAD flow scripts in `$FLOW_HOME`), and `.ci/run` installs numpy, scipy, matplotlib, pytest and gdstk with pip.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit per block |
| rtl/ | logic and the co-simulation wrapper, `rtl/cosim.mk` builds the Icarus model, the decoder bench and reset test in `rtl/test/` |
| model/ | the yield model, its bench, the agreement bench's script and staircase, the last `make model` table and the last `make agreement-check` record |
| flow/ | the OpenROAD flow script for the logic, its configuration, SDC and timing script |
| benches/ | plain ngspice decks, one per figure group, and their shared rigs in `benches/include/` |
| analysis/ | measurement scripts that the benches call after ngspice, with tests in `tests/` |
| design/ | gm/ID table generator and the tables it writes |
| layout/ | the gdstk scripts of the drawn cells, the script that plots them, and the configuration that extracts the array with wire resistance |
| signoff/ | the sign-off configurations (whole DAC and each drawn cell), the copies of the locked limits and the list of open items |
| corners/ | the crossing corners, their configurations, the table script and the last crossing results |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| doc/ | datasheet, design review, design notes, the scripts of the datasheet's table and curves and of the CI run-time table, and the pictures |
