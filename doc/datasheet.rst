sustain-sink datasheet
======================

sustain-sink is an 8-bit current-steering DAC for a wearable nerve stimulator on IHP SG13G2. It sinks 0 to 255 uA in 1 uA steps from an electrode anywhere between 1.2 V and VDDH (3.0 to 3.6 V), and in source polarity it returns the same current into the electrode, so one pin drives both phases of a charge-balanced biphasic pulse. Between pulses a standby input turns every current off. The converter core is built from sg13_lv devices on the 1.2 V core supply. Two sg13_hv stacks, one on the output and one on the dump path, stand between that core and the electrode. Their bleeders and a replica gate bias keep both core nodes below 1.0 V at every code, so the IP needs no high-voltage driving amplifier.

The array has fifteen unary 16 uA cells and binary 8, 4, 2 and 1 uA cells, all made from one 4 uA unit device. Every cell always conducts and is steered either to CORE_OUT or to CORE_DUMP. A 4-to-15 thermometer decoder and a 19-bit register in SystemVerilog drive the switch pairs through low-crossing drivers. No trim is applied, so every figure here is untrimmed.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 14 36 36

   * - pin
     - kind
     - level
     - timing
   * - IOUT
     - analog sink or source
     - 0 to 255 uA, 1 uA a step, compliance 1.2 V to VDDH sinking and 0.2 V to VDDH - 1.0 V sourcing
     - settles to 0.5 LSB within 250 ns of the CLK edge into 1 kOhm, 100 nF and 5 pF
   * - VDDH
     - supply
     - 3.0 to 3.6 V, the electrode's return
     - may come up before VDD, simulated with edges from 0 V of 10 ns to 10 us
   * - VDD, VSS
     - core supply, ground
     - 1.08 to 1.32 V
     - either supply may come up first
   * - IREF
     - analog input
     - 16 uA sunk into the IP from the reference generator
     - static
   * - CLK
     - digital input
     - VDD levels
     - code clock, 2 MHz for 2 MS/s, closed at 10 ns (100 MHz) in the flow
   * - RST_N
     - digital input
     - VDD levels, active low
     - asserted asynchronously, released through a two-stage synchroniser, clears the register to code 0
   * - CODE[7:0]
     - digital input
     - VDD levels
     - sampled at the rising CLK edge, IOUT follows from that edge, or up to four edges later after a change of POL
   * - POL
     - digital input
     - VDD levels, 0 sinks and 1 sources
     - sampled at the rising CLK edge. On a change the logic loads code 0 with the old polarity, changes polarity one edge later and then loads the waiting codes, so a phase is delayed by up to four clocks and never shortened. Every clock of a biphasic pulse of either phase order and any gap is kept when at least five clocks at code 0 or in standby come between pulses
   * - STBY
     - digital input
     - VDD levels, 1 for standby
     - sampled at the rising CLK edge and taken in turn after any codes still owed from a change of POL. The first edge that takes it high loads code 0 and the next one turns the bias off. The edge that takes it low turns the bias on and loads the live code. The reference generator outside the IP should stop with it

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - condition
     - least
     - typical
     - greatest
   * - core supply VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - electrode supply VDDH
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - IOUT voltage, sinking
     - 1.2 V
     -
     - VDDH
   * - IOUT voltage, sourcing
     - 0.2 V
     -
     - VDDH - 1.0 V
   * - temperature
     - -20 C
     - 27 C
     - 85 C
   * - reference current IREF
     -
     - 16 uA
     -
   * - VDD ripple at 1 MHz
     -
     -
     - 50 mV

The signed-off corners are typical (tt, 1.2 V, 27 C, VDDH 3.3 V), slow (ss, 1.08 V, -20 C, VDDH 3.0 V, passives wcs) and fast (ff, 1.32 V, 85 C, VDDH 3.6 V, passives bcs). A row that names its own VDDH or temperature runs there at every corner. Seven crossings of these ranges (slow process hot, fast process at 1.08 V hot and cold, sf and fs hot, and the passives against the transistors) ran once outside CI on the circuits of commit 1ddf5d6 (``corners/crossings.md``). Every row held there but the wake row, which misses at every corner, and two more. The power-up IOUT current reached 5.42 uA at ff_cold_low and 5.30 uA at ff_passive_wcs against 5 uA, and the standby bench found no operating point in sink polarity at ss_passive_bcs. Both stand in ``signoff/pending``.

Normal operation
----------------

The register takes CODE at each rising CLK edge. The decoder turns on unary cell k when CODE[7:4] is greater than k, and the four binary cells follow CODE[3:0]. The drivers then steer each cell's current from CORE_DUMP to CORE_OUT or back, with a crossing high enough that one switch of each pair conducts throughout the edge. The electrode current reaches 0.5 LSB of its final value about 35 ns after the edge at full scale. At code 0 the output bleeder keeps about 0.25 uA flowing through the output stack, so the output cascode never leaves conduction and CORE_OUT stays near 0.76 V with the electrode at 3.6 V.

While RST_N is low the register holds code 0, and IOUT carries only the bleeder and leakage. RST_N may rise at any time. The synchroniser lets the register load CODE from the third rising CLK edge after the release.

With VDD down, the VGH bias and the IBG leg are off, so both hv cascodes are off and IOUT draws less than 5 uA while either supply ramps up over 1 us or 10 us. Neither supply order pushes more than 1 uA into VDD. VSH and VPC come from a rhigh string on VDDH with a MIM across each unit, so they keep their shares of VDDH even when VDDH steps in 10 ns, in either supply order and in either direction. In the whole run of commit 9e5a4d1 (extracted core, with the polarity block and the source mirror as schematics) every hv device stays at 2.76 V or less against the kit's 3.0 V. During such an edge the electrode charges the junctions on the IOUT pin, the source mirror's output among them, with up to 210 uA on a rising edge and 930 uA on a falling one for about 10 ns. With VDD down, 100 ns later IOUT carries less than 0.1 uA. With VDD up, CORE_OUT charges to its code-0 level through the output stack once VGH rises, and IOUT carries up to 3.1 uA about 200 ns after the edge (``doc/design_notes.rst``). The 1 us ramps draw up to 4.7 uA through IOUT at fast, the charge of the source mirror's output side.

In source polarity (POL high) the polarity block passes VGH to the source stack's cascode and grounds the output cascode's gate, so the array's current leaves CORE_OUT through the source stack into the diode of an hv PMOS mirror on VDDH, whose output returns it to IOUT 1:1. No second array is drawn, so array mismatch cancels between the phases of a biphasic pulse, and the ratio of the sourced to the sunk current rests on the mirror alone. The source compliance runs from 0.2 V to VDDH - 1.0 V. A change of POL takes effect one clock after the logic has loaded code 0, so neither phase of a pulse is shortened.

A host that changes POL with code 0 at least two clocks before the first code of the next phase meets no delay. One that changes it later owes up to two clocks, and the codes and STBY samples presented meanwhile wait in a four-sample history and follow up to four clocks late. The clocks at code 0 or in standby that come next pay the delay back, so the interphase gap can be shorter than presented by as many clocks as the first phase waited, though never below two clocks, and a standby that starts while clocks are owed starts that many clocks late and is as many clocks shorter. Every clock of a biphasic pulse of either phase order and any gap is kept when at least five clocks at code 0 or in standby come between pulses, and the logic bench runs every pulse it checks with exactly five. A host that leaves fewer, or changes POL more than twice within a pulse, can fill the history, and the logic then drops a code rather than change polarity under it. A pulse with no gap from rest in its second phase's polarity owes the most, four clocks, and in the whole run of commit 1313912 it leaves 0.094 % of one phase's charge on the electrode at typical (``biphasic_no_gap_residual``).

In standby (STBY high) the bias block pulls VBN and VBC to VSS, which stops every unit, both bleeders and IBG. VGH then falls to 0 V through its resistor, both hv stacks and the source stack turn off, and IOUT carries less than 0.002 uA anywhere from 0 V to VDDH at 85 C. The two rhigh dividers on VDDH are all that still draws current, 4.7 to 8.5 uW at 85 C with IREF off. If IREF is left on in standby, it flows through the bias block's VBN switch to VSS with the IREF pin at 0.20 to 0.26 V, and the supplies then give 5.4 to 10.6 uW besides the 3.2 to 4.2 uW that the reference generator spends into the pin. On waking, IREF charges VBN's 45 to 62 pF of unit gates, and the whole DAC takes 2.3 to 2.5 us from STBY falling to full scale within 0.5 LSB, against the 1 us of its row. Three wake boosts in the bias block were tried and taken out again (``doc/design_notes.rst``), and the row stands in ``signoff/pending``. Entering or leaving standby at code 0 moves at most 0.25 pC into the electrode. All standby figures here come from the whole run of commit 9e5a4d1.

Results
-------

The table holds every row of the specification and every row that the project adds, with its limit and its figure at each corner, from the whole run of commit 1313912 in a clean clone through ``.ci/run`` (``doc/results.py``, the table half of ``make datasheet``, on that run's build folder). Every figure that the run of commit 9e5a4d1 also gave came out the same, since the circuits did not change between them, and only the logic's rows moved. Rows with several fixed-seed mismatch samples give the range of the samples. The last column says where the figure comes from.

- **extracted core**: the whole DAC in ngspice, with the four drawn analog blocks (unit array, cascode bias, switch driver and protection block) from their Magic extraction (capacitance only) and the polarity block and the source mirror as schematics. The top-level gate lines between the drivers and the array, which no drawn cell holds, keep their 6 fF estimates, the logic buffers are the kit's cells at transistor level, and the logic is RTL.
- **extracted**: the drawn block alone, from its extraction.
- **model**: the Python yield model in ``model/``, fed by block runs of the extracted array, protection block and bias block at the same corner.
- **RTL** and **routed logic**: the Icarus benches and the OpenROAD flow of ``sink_logic``.

``signoff`` labels a figure as met on the schematic whenever any cell of its run is still a schematic. The dynamic benches run the kit's logic buffers from their schematics, so its own table gives that label to their figures, although every analog block runs from its extraction there. The table below says which cells each bench had extracted.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - benches
     - extracted
     - schematic or RTL
   * - ``ramp``, ``settle``, ``ripple``, ``power``, ``biphasic``, ``wake``
     - unit_array, cascode_bias, switch_driver, protection
     - polarity, source_mirror, the kit's sg13g2_buf_2 logic buffers, and ``sink_logic`` as RTL in Icarus
   * - ``core_node``, ``zero_code``, ``compliance``, ``powerup``, ``agreement``, ``source_match``, ``source_compliance``, ``standby``
     - unit_array, cascode_bias, switch_driver, protection
     - polarity, source_mirror
   * - ``model`` (block runs)
     - unit_array, cascode_bias, protection
     - source_mirror
   * - ``array_static`` (``signoff/unit_array.toml``)
     - unit_array
     - cascode_bias, as the stimulus
   * - ``protection_core`` (``signoff/protection.toml``)
     - protection
     - cascode_bias, as the stimulus
   * - ``bias_point`` (``signoff/cascode_bias.toml``)
     - cascode_bias
     - none
   * - ``driver_crossing`` (``signoff/switch_driver.toml``)
     - switch_driver
     - the kit's sg13g2_buf_2 input buffer

.. include:: results.rst

The whole ``make test`` of that run took 1106 s (18.4 minutes) of wall time on the machine's 8 cores with nothing else running, and its simulation and tool runs added up to 110.6 minutes. ``doc/ci_time.md`` (``make ci-time``) gives the minutes of every run, and the sum bounds a 2-core machine at about 55 minutes. The targets are 25 minutes of wall time on 8 cores and 160 minutes of summed run time, so that a 2-core machine stays well inside CI's 120 minutes.

Yield model
-----------

``make model`` runs the ``model`` bench with two samples at each corner, each drawing 1000 arrays, and then scales each corner's measured unit sigma to find the margin. ``model/results.md`` holds its table, and the picture below comes from the same run. INL yield stays at 99 % or more up to 1.5 times the measured unit sigma at slow, 1.75 times at typical and 2 times at fast, and falls below it at the next step of the sweep.

.. image:: model_yield.png

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient. The figures below are therefore an estimate from ``.noise`` of the whole DAC on the extracted core, with the switches static at the code and IOUT held at VDDH, from ``make noise``, first on the circuits of commit 0d1ca7a, again on those of commit d92bad7, and once more on those of commit 9fa3901 with the bias block and the drivers extracted, which all gave the same figures to the digits shown. They leave out the noise that the clocked switching folds down. A one-off run with the noise of each device, at typical and code 255, put 19.2 nA of the 20.1 nA in the bias block, mostly in its four unit replicas, which set VBN for every cell.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - 128 at 1 kHz
     - 128 at 100 kHz
     - 128, 10 Hz to 1 MHz
     - 255 at 1 kHz
     - 255 at 100 kHz
     - 255, 10 Hz to 1 MHz
   * - typical
     - 42.8 pA/rtHz
     - 12.6 pA/rtHz
     - 10.6 nA rms
     - 82.8 pA/rtHz
     - 24.4 pA/rtHz
     - 20.1 nA rms
   * - slow
     - 45.7 pA/rtHz
     - 12.5 pA/rtHz
     - 10.8 nA rms
     - 88.5 pA/rtHz
     - 24.2 pA/rtHz
     - 20.6 nA rms
   * - fast
     - 39.1 pA/rtHz
     - 12.6 pA/rtHz
     - 10.1 nA rms
     - 75.5 pA/rtHz
     - 24.3 pA/rtHz
     - 19.2 nA rms

Supply ripple by path
---------------------

``make ripple-paths`` puts the 50 mV, 1 MHz ripple on one path of VDD at a time. The bias block's VDD, which feeds the VDDF filter, carries all of it to within 3 %, and the protection block's VDD and the logic levels add nothing that shows at 0.001 LSB. ``doc/ripple_paths.md`` has the table at each corner.

Logic
-----

The figures below come from the ``logic`` and ``flow`` benches run alone on the logic with its four-sample polarity history (``signoff sim signoff/sustain_sink.toml logic --corner tt`` and ``signoff sim signoff/sustain_sink.toml flow --corner tt``). The flow rows of the results table come from the whole run of commit 1313912 and agree with these.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - check
     - result
   * - decoder and register bench, every code in order and in three fixed-seed random orders, random resets and standby pulses, 10080 directed biphasic pulses from rest in either polarity
     - no failure in 546729 checks, 309520 of them on the polarity sequence, 36642 on standby and 156887 on the order of the loaded codes
   * - reset test, release at twelve offsets around the clock edge, each from power-up
     - no unknown bit in 823788 sampled bits, POL_Q and STBY_Q among them
   * - stock OpenROAD flow, 10 ns clock, slow and fast corners, 5 % derate
     - 4.91 ns worst setup slack (slow, from a code port through the polarity sequencer into the output register), 0.099 ns worst hold slack (fast, in the sequencer's history), no DRC or antenna violation, 354 cells besides the fillers

Curves
------

Each picture comes from the run folders of the whole run of commit 9e5a4d1 (``make datasheet``), with all four analog blocks extracted. The INL picture adds the model's draw at the 99th percentile of the typical corner's first sample.

.. image:: linearity.png

.. image:: settling.png

.. image:: compliance.png

.. image:: core_node.png

.. image:: biphasic.png

.. image:: wake.png

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - cell
     - size
     - picture
   * - unit_array
     - 209.5 um by 147.2 um
     - ``unit_array_layout.png``
   * - protection
     - 117.1 um by 129.5 um
     - ``protection_layout.png``
   * - cascode_bias
     - 234.2 um by 262.3 um
     - ``cascode_bias_layout.png``
   * - switch_driver
     - 5.1 um by 7.7 um
     - ``switch_driver_layout.png``

The bias block is mostly the 60 pF of the VDDF filter, eight MIMs of 70.7 um square, since the kit allows at most 5625 um2 in one MIM. Its replica and IBG units share one row with dummies at both ends, drawn as the array's unit in the array's orientation, and the two standby switch stacks sit in a row above it. The switch driver is one slice of the array tall, so a column of 19 drivers meets the array's gate lines level.

.. image:: unit_array_layout.png

.. image:: protection_layout.png

.. image:: cascode_bias_layout.png

.. image:: switch_driver_layout.png

Planted faults
--------------

Each fault is a patch that ``signoff run`` applies to a copy of the project. In the whole run of commit 1313912 each of the seven failed its row, as the table says.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - patch
     - slip
     - caught by
   * - ``swap_binary_unit.patch``
     - the 8 uA cell's second unit on the 4 uA cell's net, in the schematic and the layout
     - ``inl_yield``, 0 % in every sample
   * - ``short_output_bleeder.patch``
     - the output bleeder 1.6 um long in place of 16 um, in the schematic and the layout
     - ``zero_code_current``, 1.56 to 2.19 uA
   * - ``short_vsh_unit.patch``
     - the top VSH resistor drawn at half its length
     - ``protection_hv_rating``, 3.06 V at every corner
   * - ``decoder_early_unary.patch``
     - unary cell k on from code 16k in place of 16(k+1)
     - ``logic_bench``, 376855 failures
   * - ``pol_same_edge.patch``
     - the polarity register moves at the same edge as code 0 is loaded, in place of one edge later
     - ``logic_bench``, 11033 failures
   * - ``stby_same_edge.patch``
     - the standby register rises at the same edge as code 0 is loaded, in place of one edge later
     - ``logic_bench``, 5537 failures
   * - ``shallow_history.patch``
     - the polarity history two samples deep in place of four
     - ``logic_bench``, 2418 failures

What was not run
----------------

- The logic is RTL in every whole-DAC bench, and its buffers into the drivers are the kit's cells from their schematics. The top-level gate lines between the drivers and the array are 6 fF estimates, because no drawn cell holds them.
- The block benches of the unit array and the protection block run the bias block from its schematic as their stimulus.
- LVS of the routed logic was not run, and the flow times both corners on one parasitic extraction.
- The polarity block and the source mirror are schematics in every whole-DAC bench.
- The wake bench runs in sink polarity only.
- The whole-DAC pulse with no gap (``biphasic_no_gap``) runs at typical only and in one phase order. The other host sequences, standby right after a delayed phase among them, run in the logic bench alone.
- The mirror's pole at code 1 is 56 to 147 ns against the 25 ns of its budget, and no row measures source steps at small codes (``signoff/pending``).
- The rating rows leave out drain to body and source to body of the hv devices, which the kit limits to 1.6 V and which the electrode pin exceeds by construction, on the sink stacks' NMOS and on the source output cascode's PMOS alike.
- VDDH edges faster than 10 ns were not simulated.
- The model holds each cell's dump-side switch at a fixed CORE_DUMP of 0.5 V. Its INL differs from the transistors' by up to 0.038 LSB, a smooth bow near mid-scale at typical and fast, and we have not traced that bow to its cause.
