Design review
=============

The plan was reviewed before circuit work by reviewers who saw only the requirements and the plan, and a second reading of the plan added the cases at the end. Each case below held for the plan. The table keeps the failing case, how serious it is, the fix, and the test or run that covers it. Each names the row or run that covers it.

Serious cases
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Code 255 with IOUT at VDDH. A single hv cascode carrying about 3 V adds 0.4 to 0.9 % of the output current as impact-ionisation current from drain to substrate, which leaves IOUT without passing the array.
     - serious
     - Output path is a stack of a cascode on VGH and a shield on VSH, one VSG below VDDH. Each device carries 1.8 V or less.
     - ``compliance`` row at every corner (VDDH 3.6 V) and ``compliance_low_vddh`` at VDDH 3.0 V. Once the protection block was drawn, the device probes of the first cut no longer existed, so ``stack_ionisation`` in ``signoff/protection.toml`` holds the drain-to-body current of both output devices together to 0.02 uA on the drawn block.
   * - R2
     - The lv IBG sink would sit under the hv PMOS mirror at 2 to 2.9 V, above its rating.
     - serious
     - hv NMOS cascode in the IBG leg, gate on VDDF, drain of the lv sink at 0.5 V or less.
     - ``ibg_drain`` row and the lv and hv rating rows of every bench (kit safe operating limits of 1.6 V and 3.0 V).
   * - R3
     - VGH set by two 16 uA sources in series. A 1 % difference moves VGH by about 0.2 V.
     - serious
     - The hv PMOS mirror is the only current definition. The replica is a diode-connected hv finger on a diode-connected lv headroom device, with nothing gated from VDD.
     - ``core_node`` row at every corner, and ``core_node_mismatch`` with two fixed-seed samples at slow and at fast.
   * - R4
     - With the 100 nF open at DC the operating point puts IOUT near 0 V, so dynamic benches pass on a starved DAC.
     - serious
     - ``.ic`` at VDDH on the node between the 1 kOhm and the 100 nF. Every dynamic bench prints the lowest IOUT voltage and the full-scale current.
     - ``*_iout_floor`` rows (at least 1.2 V) and ``*_full_scale`` rows (253 to 257 uA) on ramp, settle, ripple and power.
   * - R5
     - VDDH up with VDD down and IREF present. The VGH mirror could turn the cascodes fully on and pull current from the electrode into the dead VDD rail.
     - serious
     - The IBG cascode is gated from VDDF, so IBG stops when VDD is down, and VGH has a 1 MOhm kit resistor to VSS.
     - ``powerup`` bench, both supply orders, IREF on and off, 1 us and 10 us ramps, and a 10 ns VDDH edge with VDD down. Rows ``powerup_iout``, ``powerup_vdd_current``, ``powerup_core`` and the power-up rating rows. The hv rating row, missed in the first cut, is met since case C1 below, and ``powerup_edge_hv_rating`` holds the edge since case F1.
   * - R6
     - 50 mV at 1 MHz on VDD reaches IOUT through switch-gate charge, clamp capacitance and a VDD-gated replica. The plan's paths added to about 0.14 LSB against 0.1.
     - serious
     - Drivers and clamp cathodes on VDDF, filtered by 40 kOhm and 60 pF. VBC is taken from IREF through a kit resistor, so no VDD-fed current reaches either bias line. The IBG cascode gate is on VDDF.
     - ``ripple_mid`` and ``ripple_full`` rows at every corner. ``make ripple-paths`` runs each path alone at 1 MHz outside CI and writes ``doc/ripple_paths.md``. The bias block's VDD, through VDDF, carries all of the ripple to within 3 %.
   * - R7
     - The model's samples could all print the same figures, which sign-off stops.
     - serious
     - The model bench also prints the measured unit sigma and the 99th-percentile and worst INL.
     - ``inl_yield`` and ``dnl_yield`` rows, two samples at each corner. The unit sigma and both percentiles differ between the samples of every corner in ``model/results.md``.
   * - R8
     - Fast, 85 C: lv saturation voltage grows with temperature, so headroom is tightest hot.
     - serious
     - hv devices at L = 1 um, output bleeder of 0.25 uA, headroom device sized for 0.49 to 0.54 V at CORE_OUT at full scale.
     - ``core_node`` and ``ramp_corners`` rows at every corner, and the crossing runs of ``make corners`` (``corners/crossings.md``).

Minor cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - id
     - failing case
     - fix and coverage
   * - M1
     - The hv drain-source voltage peaks on the dump cascode at code 0, about 3.1 V at VDDH 3.6 V.
     - A shield on VSH was added to the dump path too, so the dump cascode stays under the kit's 3.0 V limit. Covered by the hv rating rows.
   * - M2
     - At slow and 1.08 V a minimum-length switch saturates and its source follows VDD ripple.
     - The case held. The first switch (1 um by 0.13 um) dropped 0.18 V at slow and its source followed VDDF. The switches are now 4 um wide for 16 uA, the binary ones at the same density, and VDDF carries 60 pF. The switch still has less than 0.1 V of overdrive at slow and 1.08 V. Covered by the ripple rows at every corner.
   * - M3
     - Compliance at slow ran only at VDDH 3.0 V.
     - The locked row runs at 3.6 V and ``compliance_low_vddh`` adds 3.0 V.
   * - M4
     - A reset released near a clock edge loads part of the 19 bits.
     - Release through a two-stage synchroniser in ``sink_logic``. The Icarus reset test (``logic_reset``) releases reset at ten offsets from 3 ns before to 3 ns after a clock edge and twice exactly on it, from power-up each time. The flow's SDC constrains recovery and removal from the synchroniser to the 41 register clears, and ``flow_setup`` and ``flow_hold`` include them at both corners.
   * - M5
     - At the 0 to 255 step the switch gates couple into CORE_OUT at its code-0 impedance.
     - ``settle_core_peak`` row at 1.0 V.
   * - M6
     - A transient agreement bench would break the CI time aim.
     - The case did not hold for a transient that keeps only the settled end of each step. The ``agreement`` bench steps every cell off, each cell alone and the 256 codes on the driver inputs of the whole DAC, on the extracted core, in one transient per sample, holds each step 10 us and takes the current at its end. One sample took 79 to 130 s on one core in ``signoff sim signoff/sustain_sink.toml agreement --corner tt -j 2 --out build/agr_tt`` and in ``--corner slow`` and ``--corner fast`` runs with ``--samples 2 -j 1``, against 9 to 15 minutes for the op loop it replaced. ``make agreement-check`` runs both methods on the mismatch-free netlist at tt. They agree within 0.00002 LSB (``model/agreement_check.md``). The planted faults aim at the model row and at the zero-code row, not at transient benches.
   * - M7
     - The power line left out the IBG branch.
     - The power bench measures both supplies and counts IREF at VDD.
   * - M8
     - VBN sits behind a diode with tens of pF, so switch kicks recover slowly.
     - VBN carries a 2.4 pF kit capacitor and the array's gates. Covered by the ramp DNL and settling rows.
   * - M9
     - A sigma taken from the 19 cells of one sample spreads by about 19 %.
     - The model bench copies all 69 unit devices of the extracted array into one mismatch run, with the kit's dW and dL terms, and takes the sigma of their 69 currents.
   * - M10
     - Keeping the cascode saturated through an edge needs a very high crossing.
     - The cross-coupled driver crosses at 0.81 to 0.91 V over the corners, drawn and extracted. The row ``driver_crossing`` of ``signoff/switch_driver.toml`` holds it to 0.80 V or more at tt, where the cascode stays saturated down to 0.77 V. At slow the cascode needs 0.84 V, so it drops out briefly at each edge. That costs a glitch only, and the settle and carry rows at slow judge it.
   * - M11
     - The power row counted IREF at VDD while the plan fed IREF from a quiet supply.
     - The power bench counts the quiet supply's current at VDD.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - id
     - failing case
     - fix and coverage
   * - S1
     - A systematic ratio error of the binary cells at one corner (for example 15.48 uA for the four binary cells at slow) gives 0.45 LSB of INL at code 15. The model would draw its random errors around ideal ratios and report a yield near 100 %, and the ramp INL is held only at typical.
     - The ``static_inl`` and ``static_dnl`` rows hold the mismatch-free DC sweep of all 256 codes at every corner, so the systematic error shows on the transistors. In that sweep the four binary cells sum to 14.97 LSB at slow (INL of -0.03 LSB at code 15), 14.99 LSB at typical and 15.00 LSB at fast. The model draws its errors around each corner's mismatch-free cell currents, which its bench measures one cell at a time in the extracted array at the same corner, so the same systematic error enters its yield.

Review of the first cut
-----------------------

The first cut was read again in its netlists, benches and CI tables. Each case below failed or could hide a failure, and each now has a row or a run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - VDDH at 3.6 V with VDD down. IBG stops, VSH rises to about VDDH - 0.2 V and the 1 MOhm pulls VGH to 0 V. The VGH mirror output carried 3.60 V drain to source at fast, both shields 3.34 to 3.40 V gate to body and the IBG cascode 3.34 V gate to drain, against the kit's 3.0 V.
     - serious
     - VSH and a mirror cascode gate VPC come from a four-unit rhigh string on VDDH at 0.75 and 0.5 of VDDH, which needs no other current. VPC later moved to 0.25 of VDDH (case E1). A PMOS cascode on VPC splits VDDH with the mirror output, and an hv shield on VSH sits above the IBG cascode. Nothing in the change needs VDD, and VGH still falls to 0 V.
     - ``powerup_hv_rating`` at every corner (2.73 V at fast on the schematic), with ``powerup_iout``, ``powerup_vdd_current`` and ``powerup_core``. A separate review of the changed block is recorded below.
   * - C2
     - The hv rows read 2.92 to 2.93 V against 3.0 V at fast, a 70 mV margin. The device was the output shield and its dump twin, gate to body.
     - serious
     - VSH at 0.75 VDDH puts that pair at 2.70 V with VDDH at 3.6 V. The electrode swing moves toward the shield, whose ionisation is held by ``stack_ionisation``.
     - hv rating rows of every bench, the same rows under two or three fixed-seed mismatch samples at slow and fast (``core_node``, ``zero_code`` and ``settle``), and the crossing runs.
   * - C3
     - ``analysis/ratings.py`` listed the IBG cascode gate on VDD while the circuit has it on VDDF, and its comment said that the kit rates the hv drain junction for VDDH.
     - minor
     - The gate is VDDF. The comment now states the exclusion below with the kit's figures.
     - ``test_ibg_cascode_gate_is_the_filtered_supply`` in ``tests/test_ratings.py``.
   * - C4
     - The settling bench measured only the 0 to 255 step and took its final value from the last 50 ns of the same 500 ns period, so a slow tail would be hidden. The falling step ends every first phase of a biphasic pulse.
     - serious
     - The bench holds 255 for 3.5 us, then steps to 0 and holds that for 3.5 us. It prints both settling times, the peak CORE_OUT and CORE_DUMP of both steps, and the change from the end of each 500 ns period to 3 us later.
     - ``settling`` (locked, rising step), ``settle_fall``, ``settle_core_peak``, ``settle_dump_peak``, ``settle_fall_core_peak``, ``settle_fall_dump_peak``, ``settle_tail`` and ``settle_fall_tail``, and the peaks under fixed-seed mismatch at slow and fast.
   * - C5
     - ``settle_core_peak`` read 0.89 V at fast, 0.13 V above the code-0 DC level. The path is the output switches' gate-to-drain overlap, whose charge lands on CORE_OUT while only the bleeder holds it. The drawn array has less capacitance on CORE_OUT than the estimate, so the kick would grow on the layout.
     - serious
     - A 0.4 pF MIM capacitor on each core node in the protection block.
     - ``settle_core_peak`` and ``settle_fall_dump_peak`` on the extracted array and protection at every corner, under mismatch and at the crossings.
   * - C6
     - ``benches/driver_crossing.sp`` loaded the driver with 1 um switches, while the array has 4 um unary switches.
     - minor
     - The bench now loads the driver with the unary switch pair, steering 16 uA between core nodes at 0.5 V, and the array's gate wires.
     - ``driver_crossing`` bench (0.86 V crossing at typical). In the crossing runs of ``make corners`` the switch gates cross at 0.73 to 0.91 V.
   * - C7
     - The design notes said that an AC run and an operating point were made by hand.
     - minor
     - They now say what was run, a one-off run of the whole core outside the benches.
     - none needed

Junction ratings that are not checked
-------------------------------------

The rating figures leave out drain to body and source to body of the hv devices. The kit's model cards for sg13_hv_nmos and sg13_hv_pmos give VDB_MAX and VSB_MAX of 1.6 V beside VDS_MAX of 3.0 V. A bulk NMOS whose drain is the electrode pin sees VDDH to its body by construction, and the shields' sources sit near 2 V, so the output and dump stacks cannot meet those two figures. The source output cascode's drain is the same pin in a VDDH well, so it cannot meet them either. We state the exclusion here and in the README, and check VGS, VGD, VDS and VGB of every hv device.

Review of the changed protection block
--------------------------------------

A reviewer who had only the specification and the changed block, with the failing case C1, tried to break it by simulation (headroom at slow and at the crossings, start-up with VDD late, the ratings with VDD down, VDDH steps and ripple, mismatch of the rhigh string, an IOUT step). The runs used the block on the project's bias block, with ideal sinks or the project's array at fixed codes, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 50

   * - id
     - failing case
     - severity
     - fix or reason, and coverage
   * - F1
     - VDD at 0 V and VDDH switched from 0 to 3.6 V in 10 ns. The mirror cascode's source follows VDDH through the well junctions while VGH is held by its 2 pF, so the cascode carries 3.12 V drain to source for 5 ns at ss and -20 C. A 30 ns edge gives 3.00 V, a 100 ns edge 2.81 V.
     - minor
     - A MIM across each unit of the rhigh string, sized for the charge that the shield gates, the ``xpc`` gate, the wiring and the rhigh bodies draw from the taps, makes the string a compensated divider, and the rise-time condition is gone. ``powerup`` now steps VDDH to 3.6 V in 10 ns with VDD down, IREF present and absent, and ``powerup_edge_hv_rating`` holds the largest hv figure of that edge to 3.0 V at VDDH 3.6 V at every corner. On the extracted block it reads 2.73 V at typical, 2.76 V at slow and 2.70 V at fast, against 2.83 V and 2.86 V at typical and slow before the change. ``doc/design_notes.rst`` has the runs.
   * - F2
     - ff, -20 C, VDD 1.08 V, VDDH 3.0 V, full scale. CORE_OUT sits at 0.443 to 0.448 V, just under the 0.45 V of the plan's operating-point table.
     - observation
     - Every unit and lv cascode stays saturated (0.11 V of margin), and full scale changes by 0.003 uA from IOUT 1.2 V to VDDH. The ``ff_cold_low`` crossing covers this corner.
   * - F3
     - The lv IBG sink at VDD 1.08 V. Its drain sits at 0.18 to 0.22 V, at the edge of saturation at ss and 85 C, so IBG moves from 15.7 uA to 16.5 uA across the VDD range. VGH moves by 15 mV and CORE_OUT by 11 mV.
     - minor
     - No change, because the shift is small against the core node's headroom. ``ibg_drain`` holds the drain below 0.5 V, and the core-node rows cover the shift.

These cases held in the reviewer's runs: headroom over 120 points of process, temperature, VDD, VDDH, IOUT and code (CORE_OUT at code 0 at most 0.852 V, smallest saturation margin of the output cascode 0.23 V), start-up with VDD 5 us late in 40 transients (largest hv figure 2.81 V, IOUT at most 1.8 uA while VDD is down), the ratings with VDD down over IOUT from 0 to 3.6 V (largest hv figure 2.70 V), VDDH steps of 0.6 V in 10 ns and 0.3 V ripple at 1 MHz with VDD up (largest hv figure 2.74 V), 200 mismatch samples of the rhigh string (VSH sigma 3.6 mV), and the 0 to 255 step into the electrode (CORE_OUT at most 0.935 V at sf and 85 C). The reviewer did not run VDD-first sequencing, power-up at VDDH 3.0 V, a collapse of VDDH with the electrode charged, MOS mismatch in the mirror, replica or IBG sink, extracted parasitics, or a VDD brown-out.

Review of the landed design
---------------------------

The landed design was read again in its netlists, layout, benches and CI tables. Each case below has a row, a run or a note.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - A clean-clone ``make test`` took 48 to 50 minutes on 8 cores, and its runs added up to far more than a 2-core machine can finish inside CI's 120 minutes. The nine agreement runs, the seven core-node runs and the three ramp runs took most of it, each stepping 256 codes through operating points with gmin stepping or through the switch edges at a forced trtol of 1.
     - serious
     - The agreement and core-node benches run as one transient code staircase each, checked against the op loop they replaced. The ramp, ripple and power benches run with ngspice's default truncation tolerance (``xtrtol``) and KLU, and the ramp, ripple, power and power-up benches with longer time steps where the figures stay put.
     - ``doc/ci_time.md`` (``make ci-time``) tabulates every run of one clean-clone CI run with its minutes, their sum and the wall time. In the run of commit d92bad7 ``make test`` took 13 minutes on 8 cores and its runs added up to 80 minutes. ``make agreement-check`` and ``make ramp-reference`` keep the comparisons with the slower methods, and ``core_node_op`` the core-node op loop.
   * - L2
     - The array's VSS return was one 2 um Metal2 bus per row fed from one end and a 2 um trunk, so the unit sources rose by up to 0.44 mV at full scale (about 0.4 % of their current at gm/ID 10). The capacitance-only extraction that every bench simulates cannot see it.
     - serious
     - Each row bus is 8.5 um wide and joins a TopMetal1 ring at both ends, and the VSS port sits on the ring. The highest source rise is 0.086 mV.
     - ``make vss-return`` extracts the drawn array with wire resistance at the three corners and writes ``doc/vss_return.md``. It runs outside CI.
   * - L3
     - The CORE_OUT and CORE_DUMP trunks ran 0.5 um apart in Metal3 with 18 fF between the two core nodes, which couples every dump-side kick onto the output.
     - minor
     - A VSS line in Metal3 between the trunks. The extracted array has 6.8 fF left between the core nodes, from crossings.
     - The extracted netlist of every whole-DAC bench, and the settle peaks on it.
   * - L4
     - Only full-scale steps were simulated, so the glitch of the mid-scale carry, where eight cells swap, was never seen.
     - minor
     - The settle bench steps 127 to 128 and back and measures the larger lobe of the electrode current against the ideal step.
     - ``settle_carry_up_glitch`` and ``settle_carry_down_glitch``, at most 0.25 pC (half an LSB over one 500 ns period), at every corner.
   * - L5
     - The table that ``signoff`` writes labels the settle figures, and every whole-DAC figure, as met on the schematic, though the unit array and the protection block run from their extraction.
     - minor
     - ``signoff`` gives a figure the schematic label whenever any cell of its run is still a schematic. The datasheet now says which cells each bench had extracted.
     - ``doc/datasheet.rst``, Results.
   * - L6
     - A transient staircase can stop at "Timestep too small" and still leave a table, and ngspice may carry on in its control block with the short run.
     - serious
     - 0.2 ns control edges, which none of the staircase runs has stopped with, and a table check that fails unless every step is there in order, sampled at the end of its hold, and the run reached its planned stop.
     - ``tests/test_staircase.py``, and the agreement and core-node rows at every corner.
   * - L7
     - The ramp's 10 ns maximum step gave the same code currents as 100 ns, at a large cost.
     - minor
     - The ramp runs with a 100 ns maximum step.
     - ``make ramp-reference`` compares the CI deck with the fine-step one at typical (``doc/ramp_reference.md``).
   * - L8
     - The settling plot showed the current on a linear scale, where the 0.5 LSB band cannot be seen.
     - minor
     - A panel of the error in LSB on a log scale under each step, with the band.
     - ``doc/settling.png`` from ``make datasheet``.
   * - L9
     - The README and the datasheet gave the wall time of CI without the machine it ran on or what else ran beside it, so a later run could not be compared with it.
     - minor
     - Both give the wall time and the sum of run times of the newest clean-clone run, with its commit, its machine and its load.
     - README, Results, and ``doc/datasheet.rst``, Results. ``doc/ci_time.md`` holds the whole table.

Supply edges after the compensated divider
------------------------------------------

The landed design with the compensated divider was read again, and its edge runs repeated on the extracted cells. Both cases concern the VGH mirror, which the sourcing polarity and standby use too.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - VDD up and settled, IREF present, code 0, VDDH from 0 V to 3.6 V in 10 ns. IBG already pulls VPM down, so the mirror drives PC to VPC plus the cascode's VSG while the 2 pF still holds VGH near 0 V. The VGH mirror cascode ``xpc`` carried 2.904 V drain to source at slow, and IOUT carried 3.5 uA for a few hundred ns while CORE_OUT charged. No edge case ran with VDD up, so no row saw it.
     - serious
     - The cascode gate VPC comes from the lowest tap of the rhigh string, 0.25 of VDDH, in place of 0.5. ``xpc`` then holds 2.28 V in that edge at slow, and the largest hv figure of every edge case is the output shield's gate to body. The IOUT current is CORE_OUT charging through the output stack once VGH passes the cascode's threshold (``doc/design_notes.rst``).
     - ``powerup`` cases 8 and 9 (VDDH rising and falling in 10 ns with VDD settled and IREF present) at every corner, under ``powerup_edge_hv_rating``, ``powerup_iout``, ``powerup_core`` and the lv and hv rating rows. Each case line prints the charge through the pin and the core-node peak, and the ratings script names the device of the largest figure. ``make corners`` runs the same cases at the crossings (``corners/crossings.md``).
   * - E2
     - Standby, before it was built. With both supplies up and IREF stepping from 0 to 16 uA at slow, PC sat at 2.76 V with VGH at 0.06 V, so ``xpc`` held 2.70 V before any wake boost. A wake boost that pulls VPM harder than IBG can only raise it.
     - serious for standby
     - The standby and wake rows must count ``xpc`` among the hv figures, and the wake boost must not pull VPM harder than IBG unless VGH follows. VPC at the lowest tap lowers PC in this state too. The bias block has no wake boost, so IBG follows VBN as IREF charges it.
     - ``standby_hv_rating`` and ``standby_source_hv_rating`` (IREF off and on, IOUT at VDDH, 85 C, VDDH 3.6 V) and ``wake_hv_rating`` at every corner, with ``xpc`` among the devices. ``xpc`` holds 2.70 V in standby and sets the largest figure there. ``make corners`` runs both benches at the crossings.

Second polarity
---------------

The plan of the sourcing polarity and of standby came with its own review, and P7 was found later in the landed logic. Each case below names what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - P1
     - A mirror output that sees less VSD than its diode sources 2.2 to 3.1 % too little at full scale and VDDH 3.0 V.
     - serious
     - Both mirror devices sit under cascodes on the same gate, and the mirror gates come from the diode cascode's drain.
     - ``source_match`` at every corner (the slow corner runs at VDDH 3.0 V), ``source_match_mismatch`` at slow and fast, and ``source_yield``, the model's share of 1000 samples within 1 % at full scale, with the mirror's ratio and sigma from block runs.
   * - P2
     - Wake from standby needs a boost in cascode_bias.
     - serious
     - Three boosts were tried, each copying the replica's shortfall from VDD into VBN (``doc/design_notes.rst``). The best woke the block alone in 608 to 1134 ns with its core nodes held, but the whole DAC still took 2.2 to 2.7 us, because both core nodes collapse while VGH charges, and its latch kept ngspice from any operating point of the whole DAC at slow. The block keeps its standby switches alone.
     - ``wake`` at every corner, missed at 2.3 to 2.5 us. The row stands in ``signoff/pending`` with the three attempts.
   * - P3
     - The polarity block cannot pass VGH through a PMOS gated to VPC or an NMOS driven to VDDH.
     - serious
     - Each cascode gate passes through an hv PMOS in an n-well on VGH, gated 0 V or VDD, and an hv NMOS gated from VDD holds the other gate at VSS. A MIM on each gate holds it against switch kicks.
     - The whole-DAC rows in both polarities, and the lv and hv rating rows of every bench, which count the polarity block's four hv devices and its POL_N and POL_B nodes.
   * - P4
     - POL presented with the first source code shortens the source phase by one clock.
     - minor
     - The logic loads code 0 with the old polarity, changes polarity one clock later and loads the waiting codes and STBY samples from a four-sample history, up to four clocks late. Clocks at code 0 or in standby pay the delay back, so no phase is shortened when at least five of them come between pulses.
     - ``logic_bench`` runs 10080 directed pulses from rest in either polarity with gaps of 0 to 4 clocks and standby in the gap and after the pulse, and checks every loaded code against a scoreboard. ``pol_same_edge.patch`` and ``shallow_history.patch`` are planted slips that it catches. ``biphasic`` and ``biphasic_no_gap`` run pulses with the logic in the loop.
   * - P5
     - Standby with IREF left on sinks 16 uA at VDD.
     - minor
     - The 10 uW row is judged with IREF off. With IREF on, the VBN switch takes IREF to VSS, and the bench prints that figure and the IREF pin's voltage beside it.
     - ``standby_power`` and ``standby_power_source`` at every corner and 85 C. The ``standby`` bench prints ``power_iref_on_uw``, ``iref_pin_v`` and ``iref_power_uw``.
   * - P6
     - The source PMOS cascode carries about 3 V at IOUT = 0 V and VDDH 3.6 V.
     - minor
     - Source compliance starts at 0.2 V.
     - ``source_compliance`` from 0.2 V to VDDH - 1.0 V.
   * - P7
     - A second change of POL while clocks were owed, or STBY after a delayed phase, dropped owed clocks (9.9 % residual, no gap, typical).
     - serious
     - Four-sample history, STBY taken in turn.
     - ``logic_bench``, ``biphasic_no_gap_residual``.

