Design review
=============

The plan was reviewed before circuit work by reviewers who saw only the requirements and the plan, and a second reading of the plan added the cases at the end. Each case below held for the plan. The table keeps the failing case, how serious it is, the fix, and the test or run that covers it. Where the run does not exist yet, it says so and the case stands in ``signoff/pending``.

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
     - ``compliance`` row at every corner (VDDH 3.6 V), ``compliance_low_vddh`` at VDDH 3.0 V, ``shield_ionisation`` and ``cascode_ionisation`` rows on the drain-to-body current of each output device.
   * - R2
     - The lv IBG sink would sit under the hv PMOS mirror at 2 to 2.9 V, above its rating.
     - serious
     - hv NMOS cascode in the IBG leg, gate on VDDF, drain of the lv sink at 0.5 V or less.
     - ``ibg_drain`` row and the lv and hv rating rows of every bench (kit safe operating limits of 1.6 V and 3.0 V).
   * - R3
     - VGH set by two 16 uA sources in series. A 1 % difference moves VGH by about 0.2 V.
     - serious
     - The hv PMOS mirror is the only current definition. The replica is a diode-connected hv finger on a diode-connected lv headroom device, with nothing gated from VDD.
     - ``core_node`` row at every corner. The mismatch rerun at slow and fast is not yet run (``core_node_mismatch`` pending).
   * - R4
     - With the 100 nF open at DC the operating point puts IOUT near 0 V, so dynamic benches pass on a starved DAC.
     - serious
     - ``.ic`` at VDDH on the node between the 1 kOhm and the 100 nF. Every dynamic bench prints the lowest IOUT voltage and the full-scale current.
     - ``*_iout_floor`` rows (at least 1.2 V) and ``*_full_scale`` rows (253 to 257 uA) on ramp, settle, ripple and power.
   * - R5
     - VDDH up with VDD down and IREF present. The VGH mirror could turn the cascodes fully on and pull current from the electrode into the dead VDD rail.
     - serious
     - The IBG cascode is gated from VDDF, so IBG stops when VDD is down, and VGH has a 1 MOhm kit resistor to VSS.
     - ``powerup`` bench, both supply orders, IREF on and off, 1 us and 10 us ramps. Rows ``powerup_iout``, ``powerup_vdd_current``, ``powerup_core`` and the power-up rating rows. The hv rating row is missed at fast (3.60 V): with IBG off the VGH mirror output carries all of VDDH. It stands in ``signoff/pending``.
   * - R6
     - 50 mV at 1 MHz on VDD reaches IOUT through switch-gate charge, clamp capacitance and a VDD-gated replica. The plan's paths added to about 0.14 LSB against 0.1.
     - serious
     - Drivers and clamp cathodes on VDDF, filtered by 40 kOhm and 60 pF. VBC is taken from IREF through a kit resistor, so no VDD-fed current reaches either bias line. The IBG cascode gate is on VDDF.
     - ``ripple_mid`` and ``ripple_full`` rows at every corner. The per-path breakdown run is not yet run (``ripple_breakdown`` pending).
   * - R7
     - The model's samples could all print the same figures, which sign-off stops.
     - serious
     - The model bench also prints the measured unit sigma and the 99th-percentile and worst INL.
     - Not built yet (``model`` pending).
   * - R8
     - Fast, 85 C: lv saturation voltage grows with temperature, so headroom is tightest hot.
     - serious
     - hv devices at L = 1 um, output bleeder of 0.25 uA, headroom device sized for 0.49 to 0.54 V at CORE_OUT at full scale.
     - ``core_node`` and ``ramp_corners`` rows at every corner. The crossing runs are not yet run (``crossings`` pending).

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
     - Release through a two-stage synchroniser in ``sink_logic``. The Icarus reset test with offset releases and the constrained recovery and removal come with the logic flow (pending).
   * - M5
     - At the 0 to 255 step the switch gates couple into CORE_OUT at its code-0 impedance.
     - ``settle_core_peak`` row at 1.0 V.
   * - M6
     - A transient agreement bench would break the CI time aim.
     - The agreement bench will run 256 DC points (pending with the model).
   * - M7
     - The power line left out the IBG branch.
     - The power bench measures both supplies and counts IREF at VDD.
   * - M8
     - VBN sits behind a diode with tens of pF, so switch kicks recover slowly.
     - VBN carries a 2.4 pF kit capacitor and the array's gates. Covered by the ramp DNL and settling rows.
   * - M9
     - A sigma taken from the 19 cells of one sample spreads by about 19 %.
     - The model will use every unit device (pending).
   * - M10
     - Keeping the cascode saturated through an edge needs a very high crossing.
     - The cross-coupled driver crosses at 0.83 to 0.91 V over the corners (``driver_crossing`` bench).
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
     - The ``static_inl`` and ``static_dnl`` rows hold the mismatch-free DC sweep of all 256 codes at every corner, so the systematic error shows on the transistors. In that sweep the four binary cells sum to 14.97 LSB at slow (INL of -0.03 LSB at code 15), 14.99 LSB at typical and 15.00 LSB at fast. The model must draw its errors around each corner's mismatch-free cell currents from the array run (``model_cell_currents`` pending).
