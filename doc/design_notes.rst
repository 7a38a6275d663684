Design notes
============

These notes keep each failure we met while building the first cut, with its cause and its fix. Figures are from the schematic, from ``signoff sim`` runs of the bench that each note names, at the typical corner unless the note names another corner.

Circuits
--------

Mirror diode left open
   A one-off DC operating point of the whole core outside the benches gave no output current and CORE_OUT at 0 V. An edit had left the gate of the VSH mirror diode on a net of its own, so the mirror, VGH and both cascodes were off. We tied the gate to VSH, and the core nodes came up at 0.50 V at full scale and 0.76 V at code 0.

Ripple through VBC
   The ripple bench gave 0.22 LSB at code 255 against the 0.1 LSB limit. VBC came from a 4 uA PMOS mirror on VDD, whose current followed the ripple through the output conductance of its sink, so VBC moved by 3.5 mV peak to peak. The unit sources' gate-drain overlap carried that onto VBN (87 uV), and at a gm/ID of 10 that is 0.09 % of the output current. A 200 kOhm resistor in front of VBN did not help, because the coupling is inside the array, and it dropped the full-scale current by 1.3 uA through the gate leakage of the 69 unit gates. We removed the PMOS mirror and take VBC from IREF through a kit resistor, so VBC sits one IR drop above VBN. With 10 kOhm (0.16 V) the ripple fell to 0.09 LSB.

Ripple through the IBG leg
   With VBC clean, VBN still moved by 52 uV. The hv cascode in the IBG leg had its gate on VDD, so the drain of the lv IBG sink followed the ripple by 78 mV, and its overlap capacitance reached VBN. We moved that gate to VDDF, which still stops IBG when VDD is down. The ripple fell to 0.059 LSB at full scale and 0.040 LSB at mid-scale.

Switch as a source follower at slow
   At slow, 1.08 V and -20 C the ripple at full scale read 0.099 LSB, and the three-corner run had it at 0.106 LSB. A minimum switch (1 um by 0.13 um) dropped 0.18 V at 16 uA, close to its saturation voltage, so the cascode drain followed the switch gate, which is VDDF, by about 80 %. That ripple reached VBN through the cascodes and the unit gate-drain overlap. Widening the unary switches to 4 um (the binary ones at the same current density) cut the drop to 73 mV, but with its source at 0.45 V and a threshold of 0.54 V the switch still has less than 0.1 V of overdrive at 1.08 V, and the cascode drain still follows VDDF by 70 %. So we also raised the VDDF capacitor from 20 pF to 60 pF. A one-off AC run of the whole core outside the benches, at code 255 and 1 MHz, showed the current ripple amplitude at slow falling from 0.13 uA to 0.036 uA, and the ripple bench in the three-corner run now reads 0.026 LSB at slow.

Bow in the ramp
   With VBC 0.16 V above VBN the ramp INL rose from 0.06 to 0.12 LSB at typical, a smooth bow peaking near mid-scale. The unit sources then sat close to the knee of their output characteristic, so the code-dependent CORE_OUT (0.50 V at full scale, 0.76 V at code 0) reached their current through the cascode's finite gain. We raised the resistor to 12.5 kOhm (0.2 V), and the ramp INL at typical came back to 0.077 LSB.

Full-scale gain at fast
   At fast and 85 C the full-scale current read 257.2 uA, 0.2 uA over the 2 LSB band of the electrode sanity rows, while typical read 255.8 uA and slow 255.1 uA. The reference cascode replica has its drain at VBN (0.30 V at fast), so it ran in triode with 0.09 V across it, while each cell cascode had 0.24 V. In a one-off operating point of the whole core outside the benches, the replica's units got 13 mV less drain voltage than the cell units (0.209 V against 0.222 V), and near the knee of the unit's output characteristic that is 0.7 % of current. Changing the bias resistor moves both drain voltages and does not help. We split the resistor and put the replica's gate 21 mV above VBC, which gives the replica's units a little more drain voltage at every corner. In the ramp bench the full-scale current is then 254.5 uA at typical, 253.9 uA at slow and 255.9 uA at fast. A level-shifted reference, whose cascode drain sits at the cells' switch node, would remove the spread rather than centre it.

Reference without VDD
   With the first bias, VBC came from a mirror on VDD, so while VDD was down and IREF was present the reference cascode was off and IREF pushed VBN to 1.64 V, above the 1.6 V lv limit. Since VBC comes from IREF itself, the reference conducts without VDD, and the power-up bench shows no lv terminal above the supply.

Dump cascode over its limit
   The dump cascode alone would carry VDDH minus CORE_DUMP, 3.1 V at VDDH 3.6 V and code 0, above the kit's 3.0 V drain-source limit. We added a dump shield on VSH, the twin of the output shield.

Switch-driver crossing too high
   The first driver skewed a latch the wrong way, so the falling output waited for the rising one to reach the rail and both edges crossed at 1.14 V. Reversing the skew (narrow input PMOS, wide NMOS stack) brought the crossing to 0.86 V at typical and 0.83 to 0.91 V over the corners.

Benches and tools
-----------------

Co-simulation run twice
   A dynamic deck with a ``.tran`` card and ``run`` in its control block ran the analysis twice in batch mode. The second run found the Icarus simulation already used, the d_cosim instance got zero ports, and every output stayed low. Each dynamic deck now runs once from its control block and ends it with ``quit``.

Adc bridge with a band
   With separate low and high thresholds the input bridge passed an unknown state for part of each clock edge, and the register took 0 to x and x to 1 as two edges, so it left reset one edge early. The bridges now use one threshold at half the supply.

Vectors in the constants plot
   ``let const.name = value`` creates nothing when ``name`` does not exist yet, so the first code sweep altered every control to an empty value. The sweeps now create their vectors in the constants plot first and assign them by index.

Settling measured at the pin
   The first settling figure, 10 ns, was the current into the IOUT pin, which the 5 pF pad capacitance supplies at once. The sense source now sits in the electrode branch, so the figure is the current that reaches the tissue through the 1 kOhm, and it includes the pad's 5 ns time constant (33 ns).

Ramp held at trtol 1
   The ramp bench took over 20 minutes per corner in CI, 18 minutes at typical on its own. ngspice sets trtol to 1 in any deck with XSPICE devices unless ``xtrtol`` is set, so with the configuration's reltol of 1e-4 its truncation tolerance was 70 times tighter than ngspice's defaults, and it stepped through the switch edges after each clock in 3 to 10 ps. The deck now sets ``xtrtol`` to 70, a 100 ns maximum step and KLU, and takes under 4 minutes per corner with the same code currents. The section on the ramp's run time below has the trials.

Corners and the drawn core
--------------------------

The notes below come from the work on the corners, the mismatch rows and the drawn array and protection blocks. Each names its run. Figures marked extracted come from the Magic extraction of the drawn cells that ``signoff`` simulates, with the bias and the drivers still as schematics.

hv devices with VDD down
   The power-up bench read 3.60 V at fast against the kit's 3.0 V. With VDD down, IBG stops, the mirror diode lets VSH rise to about VDDH - 0.2 V, and the 1 MOhm pulls VGH to 0 V. Three devices were then over the limit in ``signoff sim signoff/sustain_sink.toml powerup --corner fast``: the VGH mirror output from drain to source (3.55 to 3.60 V), both shields from gate to body (3.34 to 3.40 V) and the IBG cascode from gate to drain (3.34 V). We now take the shield gate VSH and a new mirror cascode gate VPC from a string of four equal rhigh units on VDDH (1 uA at 3.6 V), at 0.75 VDDH and 0.5 VDDH. The string needs no current from anywhere else, so it holds while VDD is down. A PMOS cascode on VPC now splits VDDH with the mirror output, and an hv shield on VSH takes the rest of VDDH above the IBG cascode. In the same run the largest hv figure is 2.73 V, the shields' gate to body, and no other power-up row moved past its limit (IOUT current at most 1.5 uA, current into VDD at most 4 nA).

Divider for a fast VDDH edge
   The review of the changed block (case F1) stepped VDDH from 0 V to 3.6 V in 10 ns with VDD down and found 3.12 V across the mirror cascode ``xpc``. Only the top unit of the rhigh string had a capacitor, so nothing held VPC but its loads. The gate of ``xpc`` couples VPC toward VDDH, VPC runs ahead of its share, ``xpc`` stays off, and its source follows VDDH through the well junction while the 2 pF holds VGH near 0 V. We added the edge to the ``powerup`` bench as cases 6 and 7 (IREF present and absent) and gave it the row ``powerup_edge_hv_rating`` at VDDH 3.6 V. Before the change the edge read as follows.

   ===========================  =========  ======================  =================  ==========  ==========
   run                          corner     block                   largest hv figure  VSH share   VPC share
   ===========================  =========  ======================  =================  ==========  ==========
   one-off, case 6              slow       schematic               3.10 V, ``xpc``    0.767       0.619
   ``powerup --at vddh=3.6``    slow       extracted               2.86 V, ``xpc``    0.737       0.599
   ``powerup --at vddh=3.6``    typical    extracted               2.83 V, ``xpc``    0.717       0.594
   ===========================  =========  ======================  =================  ==========  ==========

   The shares are VSH and VPC over VDDH at the end of the edge. The one-off run is case 6 of the deck that ``signoff sim`` wrote for the slow corner at VDDH 3.6 V, with the schematic protection block of commit 8c53642 in place of the extracted one. The other two are ``signoff sim signoff/sustain_sink.toml powerup --corner CORNER --samples 0 -j 1 --at vddh=3.6`` on the block as it was, 626 s at slow and 599 s at typical. The drawn block met 3.0 V only through its wiring capacitance.

   We now put a MIM across each unit. To size them we took the four string MIMs out of the extracted block, held VSH, VPC and the lowest tap vs3 at 0.75, 0.5 and 0.25 of VDDH with ideal sources, ran case 6 once at each corner, and integrated the charge that each source gave its node. At the end of the edge the charges were these.

   ======  =======  =======  =======  ===================================================================
   node    typical  slow     fast     split at typical
   ======  =======  =======  =======  ===================================================================
   VSH     1119 fC  1111 fC  1129 fC  shield gates 838 fC, wiring and MIM bottom plates 202 fC, rhigh 79 fC
   VPC     -14 fC   -13 fC   -15 fC   ``xpc`` gate -89 fC, wiring and bottom plate 23 fC, rhigh 52 fC
   vs3     31 fC    31 fC    31 fC    rhigh 26 fC, wiring and bottom plate 5 fC
   ======  =======  =======  =======  ===================================================================

   The wiring part comes from the extracted coupling capacitors and the node voltages of the same run, and the rhigh part from a one-off run of one rhigh unit, which holds 29 fF to its body. The shield gates of ``xsh``, ``xdsh`` and ``xibs`` act as about 310 fF to VSS over their 330 um2. That is a fifth of their oxide capacitance at the kit's 7.4 nm, since their channels are off and the gates see the body through its depletion layer. The ``xpc`` gate acts as 49 fF to VDDH. Each MIM of a compensated string must equal the one below it plus four times its lower node's charge per volt of the edge. With ``xcs4`` at 1.00 pF that gives 1.03 pF for ``xcs3``, 1.02 pF for ``xcs2`` and 2.26 pF for ``xcs1``, as drawn.

   Four equal MIMs of 1.02 pF, which leave the loads out, hold VSH at 0.594 and VPC at 0.402 of VDDH at the end of the edge at slow, in a one-off run of case 6 on the extracted block with the four MIM sizes set to 26 um by 26 um. With the loads counted the shares are 0.750 and 0.500 at typical, 0.760 and 0.506 at slow and 0.738 and 0.493 at fast, where the MIMs are 10 % above or below typical and the loads are not. The lagging taps of the equal string read only 2.58 V, the shields' gate to body, so that string would also have met the row. We kept the compensated one because it puts the taps where the DC design has them at any edge rate, whatever the corner does to the loads.

   With the capacitors, ``signoff sim signoff/sustain_sink.toml powerup --corner CORNER --samples 0 -j 1 --out build/pu_CORNER`` on the extracted block gives these figures for the edge at VDDH 3.6 V, IREF present or absent alike.

   =========  ====================  ==================  ==================  ==========  ================
   corner     largest hv figure     ``xpc`` largest     VSH largest error   VPC error   bench run time
   =========  ====================  ==================  ==================  ==========  ================
   typical    2.73 V, ``xsh`` VGB   2.67 V              -32 mV              19 mV       1179 s
   slow       2.76 V, ``xsh`` VGB   2.76 V              64 mV               39 mV       1193 s
   fast       2.70 V, ``xsh`` VGB   2.55 V              -58 mV              -33 mV      705 s
   =========  ====================  ==================  ==================  ==========  ================

   The run times cover both VDDH settings of the bench at typical and slow and one at fast, where the corner's VDDH is already 3.6 V. The other power-up rows stay met over the three corners, with IOUT current at most 2.66 uA, current into VDD at most 0.010 uA, the core node at most 0.84 V, the highest lv terminal at 1.32 V and ``powerup_hv_rating`` at most 2.71 V. The block grew from 84.9 um to 117.1 um wide.

   The three static benches that read the protection block did not move. We ran each at fast with ``signoff sim signoff/sustain_sink.toml BENCH --corner fast --samples 0 -j 1``, and once more with a copy of the configuration that points at the schematics and layout of commit 8c53642.

   ==============  ==================================================  ===============================  ===============================  ==========
   bench           figure                                              before                           after                            run time
   ==============  ==================================================  ===============================  ===============================  ==========
   ``core_node``   highest core node, ``static_dnl``, hv figure        0.76415 V, 0.034421 LSB, 2.70 V  0.76415 V, 0.034422 LSB, 2.70 V   237 s
   ``zero_code``   IOUT at code 0 and 85 C                             0.29502 uA                       0.29502 uA                       7 s
   ``compliance``  full-scale change at VDDH 3.6 V and 3.0 V           0.018832, 0.0049597 LSB          0.018832, 0.0049584 LSB          46 s
   ==============  ==================================================  ===============================  ===============================  ==========

   Every other figure that these benches print reads the same to the digits that ``signoff sim`` shows. The run times are those of the runs after the change.

IOUT current during the fast edge
   The first run of the 10 ns edge read 48.6 uA at typical and 50.3 uA at slow for ``powerup_iout`` against 5 uA. The current flows only while the electrode charges the IOUT pin's junctions, about 0.14 pF going by 50 uA for 10 ns over 3.6 V, and the same pin reads close to 0.4 uA in the 1 us ramps. It is no conduction path, so the edge cases give that row the IOUT current from 100 ns after the edge, 0.013 to 0.030 uA over the corners. Each case line prints the current during the edge beside it, 41 to 51 uA.

Shield gate to body at full scale
   The hv rows of the first cut read 2.92 to 2.93 V against 3.0 V at fast with VDDH at 3.6 V. The device was the output shield (and its dump twin), and the terminal pair was gate to body, because VSH sat one mirror VSG below VDDH while the body is VSS. With VSH at 0.75 VDDH that pair reads 2.70 V at every corner with VDDH at 3.6 V. The lower shield gate moves more of the electrode swing onto the shield. In a one-off operating point of the whole core outside the benches, at fast and full scale with IOUT at 3.6 V, the shield now carries 1.96 V and the cascode 1.17 V. The stack's ionisation current reads 0.016 uA at slow against 0.02 uA (``protection_core`` on the drawn block). Raising VSH would move voltage back onto the cascode but give up the gate-to-body margin, so we kept 0.75.

Core-node kick at the full-scale step
   ``settle_core_peak`` read 0.89 V at fast during the 0 to 255 step, 0.13 V above the code-0 level of CORE_OUT. A one-off transient of the whole core outside the benches, at fast with fast edges on the 19 controls, showed the path. CORE_OUT rose from 0.76 V to 0.99 V while the output switch gates rose from 0 V to 0.85 V, before the switches conducted, and fell once they did. The charge of the rising gates through the gate-to-drain overlap of the output switches lands on CORE_OUT while only the 0.25 uA bleeder holds it. The same run with 8 um switches gave 1.07 V. The extracted array puts 49 fF on CORE_OUT, less than the 120 fF we had estimated, so the kick would have grown on the layout. We added a 0.4 pF MIM capacitor on each core node in the protection block. In the same one-off run the peak fell to 0.83 V, and the 255 to 0 step took 7 ns longer. On the extracted array and protection, the clean-clone CI run reads ``settle_core_peak`` at 0.80 to 0.81 V over the three corners.

Device probes on the extracted netlist
   The compliance and zero-code benches read the drain-to-body current of the output shield and cascode from the kit model's ``idb`` probe. The extracted netlist renumbers the devices and splits each stack into its fingers, so the probes failed once the protection block was drawn. We now measure the stack's ionisation on the drawn block alone. ``protection_core`` fixes the load at 255 uA and reads how much the IOUT current grows as IOUT rises from 1.2 V to VDDH. That is the sum of both devices, held to the 0.02 uA that each device had before.

Net names before the layout matched
   A first whole-DAC run with the drawn protection block lost every inner net name (``v(xdut.xprot.mid)`` and the rest were unknown). The schematic had just gained the two core-node capacitors that the layout did not yet have, so the match failed and the extracted nets kept Magic's names. Once the capacitors were drawn the names came back.

VSS return of the array
   The drawn array returned VSS through one 2 um Metal2 bus per row, fed from its left end by a 2 um Metal2 trunk with the port at its top. The capacitance-only extraction that every bench simulates cannot see that drop. We extracted the array with wire resistance (``make vss-return``, ``layout/vss_return.toml``, code 255 with both core nodes at 0.5 V) and read the highest piece of the VSS net. The first layout gave 0.44 mV at all three corners, 0.28 mV on average, which is about 0.4 % of the unit current at a gm/ID of 10. Each row bus now fills the row between the VBN line and the first channel track (8.5 um), and via stacks at both of its ends take it up to a TopMetal1 ring down both sides of the array and across its bottom and top rows. A first try kept the port label on the Metal2 trunk, and every piece of the net still sat 0.1 mV up, because the whole current then crossed the trunk and a single TopVia1 to reach the port. With the port on the ring the highest piece reads 0.086 mV and the average 0.054 mV at every corner, and the array's full-scale current with wire resistance rises from 252.4 to 253.3 uA at slow and from 253.2 to 254.0 uA at typical. ``doc/vss_return.md`` holds the figures of the new layout.

Coupling between the core trunks
   The CORE_OUT and CORE_DUMP trunks of the array ran side by side in Metal3, 0.5 um apart over the array's height, with 18 fF between the two core nodes. A VSS line in Metal3 now runs between them, tied to the substrate ring at both ends, and the extracted array (``signoff run signoff/unit_array.toml --only drc,lvs,pex``) has 6.8 fF left between the core nodes, from the crossings of the CORE_OUT stubs under the dump trunk.

Time steps of the ripple and power benches
   Both decks ran with ngspice's default cap on the time step, which is the print step of 1 ns. At typical with ``signoff sim`` (``--samples 0``) a 10 ns cap gave the ripple figures within 3e-5 LSB of the 1 ns run (0.00433 against 0.00435 LSB at code 128, 0.00663 against 0.00665 LSB at code 255) and the same power (0.98392 mW) and full scale (254.51 uA), and the ripple run fell from 6 minutes to under 2. With the truncation tolerance of the ramp bench (``xtrtol`` of 70) and KLU on top, the ripple run took 25 s and the power run 9 s on a lightly loaded machine, with the same figures to 1e-5 LSB. The settle bench keeps its 1 ns cap and the forced trtol of 1, because its settling times moved by 0.8 ns at a 2 ns cap and by 7 ns at 5 ns, and ``xtrtol`` of 70 with KLU lowered the CORE_OUT peak of the full-scale step by 4 mV for a gain of a quarter of its run time. KLU alone, with the 1 ns cap and trtol of 1, left every settle figure at typical and slow within 0.1 ns and 0.1 mV of the Sparse 1.3 runs of a whole CI run (``signoff sim`` at ``--corner tt,slow --samples 0``), and the settle bench now uses it.

TopMetal1 neck at the divider links
   The first drawing of the divider column failed DRC in ``signoff run -j 2 signoff/protection.toml`` with four TM1.a and one TM1.b errors. Each link strap met its MIM's TopMetal1 only at a corner, 0.86 um by 0.49 um, and KLayout measured the neck across that corner at 0.99 um against 1.64 um. The kit's cmim PCell also insets its TopMetal1 by 0.1 to 0.4 um depending on the size, so one strap came 1.50 um from the next MIM's top plate. The straps now overlap the top plate by 3 um each way and the column gap is 5 um, and the block passes.

Mirror cascode during a VDDH edge with VDD up
   The power-up edge cases all kept VDD down, so IBG was off while VDDH stepped. With VDD settled and IREF present, IBG already pulls on VPM when VDDH steps from 0 V to 3.6 V in 10 ns, and the mirror drives PC up to VPC plus the cascode's VSG while the 2 pF still holds VGH near 0 V. With VPC at half of VDDH, ``powerup`` case 8 put 2.904 V across ``xpc`` at slow (``signoff sim`` of the extracted core), against 2.76 V in the VDD-down edges. We weighed a wider ``xpc``, which only trims the overdrive part of its VSG, and a clamp from PC to VGH, which either shares the cascode's job in DC or must tell an edge from a start-up, and simulated neither. We took the cascode gate from the lowest tap of the rhigh string instead, 0.25 of VDDH. Case 8 then puts 2.276 V across ``xpc`` at slow in a one-off run on the same extracted cells, and the whole power-up bench reads at most 2.761 V over every edge case and corner, set by the output shield's gate to body while VSH leads VDDH by 61 mV. At DC ``xpc`` keeps 0.52 to 0.58 V of drain-source voltage at VDDH 3.0 V, and the core node, zero-code, compliance and linearity figures moved by 2 mV or less.

IOUT after a VDDH edge with VDD up
   In the same case IOUT carries 3.1 to 3.5 uA about 200 ns after the edge, against the 5 uA row. Before the edge the output stack is off and the bleeder holds CORE_OUT at 0 V. Once VGH passes the cascode's threshold, CORE_OUT charges through the output stack to its code-0 level of 0.76 V, and that charge comes from the electrode. The bench prints 1.38 to 1.52 pC through the pin in the 3 us after the edge. Of that, 0.74 to 0.89 pC is the settled code-0 current over the same time and about 0.3 pC the pin's junctions during the edge, as in the VDD-down edges, which leaves about 0.3 pC for CORE_OUT. That is a single charge when VDDH comes up, 3 uV on the 100 nF, and a full-scale phase of 10 us moves 2.55 nC. We left it, because holding CORE_OUT up while the stack is off would need a path from VDD onto the core node.

Source polarity
---------------

The notes below come from the first cut of the sourcing polarity. The polarity block and the source mirror are schematics, and every whole-DAC bench runs them beside the four extracted cells.

Mirror gate clamp left out
   The plan clamped the mirror gate to VDDH in sink polarity through an hv PMOS driven by a VDDH-domain copy of POL. The first cut of that level shifter, in a block run of the polarity block at the three corners, put 1.62 V on an lv follower at fast and moved VMID by about 0.25 V at every change of polarity, and VMID also sets VSH and VPC through the divider capacitors. In sink polarity the source stack's cascode gate sits at VSS, so the mirror's diode carries only the stack's leakage and its output copies that into IOUT. The block run of the mirror with the clamp read at most 0.3 nA of IOUT leakage at 85 C, and with the clamp and the level shifter taken out the zero-code current of the whole DAC in sink polarity reads the same 0.295 uA at fast and 85 C as before the source path was added. So nothing in the DAC needs a VDDH-domain logic signal.

Cascode gates behind the pass devices
   The polarity block passes VGH to a cascode gate through a 1 um by 2 um hv PMOS, narrow so that the newly-on gate takes only a few uA from the 16 uA replica at a change. The output cascode's gate then sat behind some 100 kOhm instead of on the 2 pF of VGH, and the switch edges that couple into it slowed the full-scale step from 33 ns to 56 ns at typical (``signoff sim`` of the settle bench). A 0.6 pF MIM on each cascode gate brought it back to 38.5 ns, and the pass device charges it well inside the 2 us gap of a biphasic pulse.

Gates of the source path on a divider of their own
   The first cut took the mirror cascodes' gates from VMID and the source stack's shield gate from VSH, the protection block's divider taps. Those gates add some 2 pF that moves with VDDH, and in the power-up bench at fast VSH then rose to 0.79 of VDDH after a 1 us ramp and the shields' gate to body read 2.86 V (``signoff sim`` of ``powerup``). A rhigh unit in series with each gate only spread the same charge over microseconds (2.81 V), and a MIM on each isolated gate overshot the other way. The source path now has its own string of eight rhigh units on VDDH, 0.5 uA at 3.6 V, with the shield gate at 5/8 and the cascode gates at 1/2 of VDDH, and a MIM across each of its three sections sized for the section's resistance and the gates it carries. The power-up bench then reads 2.760 V at most over every case and corner, as before the source path. The shield gate sits lower than VSH, which keeps its gate to body at 2.25 V with VDDH at 3.6 V.

IOUT during the 1 us supply ramps
   With the source path present, IOUT carries up to 4.66 uA at fast during the 1 us ramps with VDD down, against 0.4 uA before and the 5 uA row. The electrode ties IOUT to VDDH, so IOUT ramps with it, and the current is the charge of the source mirror's output side. A MIM from the mirror gate to VDDH raised the VDDH-first cases from 4.0 to 4.4 uA, so we left it out. The row holds at the three corners, and the margin is thin.

Mirror sigma against its pole
   The architecture gives the mirror two budgets, 0.25 % source-to-sink sigma at full scale and a 25 ns pole at code 1, and the source compliance row needs the mirror and its cascode inside 1.0 V at 255 uA. We ran each mirror size through the model's mirror deck (``mirror_sigma`` in ``model/blocks.py``, 100 copies on the mismatch headers of both ``make model`` samples), through an ac run of the mirror with the source stack at code 1 for the pole, and through an IOUT sweep from 0.2 V to VDDH - 1.0 V at 255 uA for the mirror's share of compliance. The cascodes stayed at 220 um by 1 um throughout.

   ==================  =============  ====================  ================  ======================
   mirror W / L        area (um2)     sigma (%)             pole (ns)         compliance (uA)
   ==================  =============  ====================  ================  ======================
   40 um / 2 um        80             0.26 to 0.32          15 to 34          2.0 to 2.2
   60 um / 2 um        120            0.23 to 0.33          19 to 45          0.78 to 1.8
   120 um / 2 um       240            0.23 to 0.26          29 to 76          0.04 to 0.59
   220 um / 2 um       440            0.26 to 0.27          47 to 128         0.015 to 0.044
   242 um / 2.2 um     532            0.23 to 0.24          56 to 147         not run
   ==================  =============  ====================  ================  ======================

   The sigma hardly falls with area, because the kit's absolute 3 nm sigma on L sets most of it, so a longer device helps and a larger one does not. The pole follows the gate area, and a mirror small enough for 25 ns at fast leaves its output device at 0.12 to 0.24 V of VSD at slow and fails the compliance row by a factor of eight. We took 242 um by 2.2 um, which meets the sigma budget and keeps compliance and the power-up IOUT row (``signoff sim`` of ``source_compliance`` at slow, 0.039 LSB, and of ``powerup`` at fast, 4.655 uA against 4.66 uA before). The pole stays unmet, and ``signoff/pending`` keeps it with these runs.

Standby in the logic
--------------------

``sink_logic`` samples ``stby`` at each rising edge beside ``code`` and ``pol`` and drives the registered ``stby_q``, which becomes the DAC's STBY once cascode_bias has its standby switches. While the register takes samples with ``stby`` high it holds code 0, and ``stby_q`` trails the code by one edge on entry only. With no clock owed behind a change of polarity, each edge takes the sample that it samples.

=====================================  ================  ==========
edge                                   code register     ``stby_q``
=====================================  ================  ==========
first edge that takes ``stby`` high    code 0            low
each further edge with ``stby`` high   code 0            high
first edge that takes ``stby`` low     the live code     low
=====================================  ================  ==========

So the bias never collapses under a live code, and the live code meets the bias at the edge where STBY falls, which is where the wake row starts its 1 us. A one-clock pulse of ``stby`` loads code 0 for one clock and leaves ``stby_q`` low.

``stby`` travels through the polarity sequencer's history with the codes, so a standby that starts while clocks are owed is taken after them (next section). In standby ``pol_q`` follows ``pol`` at the next edge, because the register has already held code 0 for a clock, which is all that case P4 asks for. Two edges needed a choice.

- When ``stby`` rises with a change of ``pol``, the entry edge loads code 0 with the old polarity and ``pol_q`` moves one edge later together with ``stby_q``, because the clock before the entry held a live code.
- When ``stby`` falls with a change of ``pol``, ``pol_q`` moves at the exit edge as ``stby_q`` falls and the live code waits one clock, because P4 needs code 0 in the clock after a move of ``pol_q``. That phase is delayed by one clock and keeps all its clocks.

``stby_q`` resets low. The bias then runs through reset as it did before standby existed, and a host or a bench that never drives STBY needs no wake after the release. A host that wants the DAC in standby from power-up holds ``stby`` high through reset, and ``stby_q`` rises at the second edge after the register is freed, with code 0 already loaded at the first.

The logic bench checks that the code is 0 after each edge that samples ``stby`` high with no live code owed and in every clock with ``stby_q`` high, that ``stby_q`` rises only with code 0 in the clock before and at its edge, and, while ``pol`` stays 0, that ``stby_q`` matches its reference after the edge and before the next one. It runs random ``stby`` pulses through a third shuffled order of the codes under the reference model, every standby window inside the gap of a biphasic pulse and from the first three clocks of the rest after it, directed entries and exits with and without a change of polarity and with codes waiting, and 600 random groups of ``pol``, ``stby`` and codes. The reset test counts unknown bits on ``stby_q`` too. The figures of the last run are in the next section.

Codes missed under standby pulses
   The first bench ran the random ``stby`` pulses through all three orders of the codes. Two codes were then never loaded outside reset and standby, and the bench counted them as failures. The pulses now run through a fourth order of their own, so the ascending order and the first two shuffles load every code as before.

STBY without an input delay
   The first flow run left ``stby`` out of the SDC's data inputs, so no path from that port was timed and ``stby_1``, which it feeds alone, had no setup or hold check. No flow figure showed it. ``flow/sink_logic.sdc`` now gives ``stby`` the 2 ns input delay of ``code`` and ``pol``, and the checked register inputs rose from 43 to 44 at both corners with the same slacks.

Owed clocks of the polarity sequencer
-------------------------------------

A change of ``pol`` costs two clocks at code 0, one with the old polarity and one at the edge that moves ``pol_q`` (case P4). When the host presents the change with the first code of a phase, the register owes those two clocks, and the samples that arrive meanwhile wait in the sequencer's history until clocks at code 0 pay the delay back. A pulse with no gap, from rest in its second phase's polarity, owes two clocks at each of its two changes.

The first sequencer kept two samples of ``pol`` and ``code`` and dropped one owed clock for each pair of code-0 samples at its head. It lost clocks of a phase in two ordinary host sequences.

- A second change while two clocks were owed could not add to the delay, so each head sample that had to wait for it was dropped. A pulse with no gap from rest in its second phase's polarity kept 18 of the 20 clocks of its second phase.
- A sampled ``stby`` loaded code 0 at once and emptied the history, so the owed samples of a delayed phase were never loaded. ``stby`` right after such a phase left 16 to 19 of its 20 clocks.

Neither showed in the benches. Every directed pulse of the logic bench rested in its first phase's polarity and was followed by six clocks at code 0, and standby ran only inside the gap. The whole-DAC ``biphasic`` bench rests in the first phase's polarity and changes ``pol`` with the first code 0 of a four-clock gap, so it never owes a clock.

We first made the benches show the fault. The logic bench runs every directed pulse from rest in either polarity, with exactly five clocks at code 0 between pulses, gaps of 0 to 4 clocks, ``pol`` with the phase's first code or at any place in the gap, standby inside the gap, and standby from the first, second or third clock of the rest after the pulse. A scoreboard checks that every live code sampled outside standby is loaded once, in order, with its polarity and within four clocks of its edge. The new whole-DAC bench ``biphasic_no_gap`` runs a full-scale source phase and sink phase of 20 clocks each with no gap, from rest in sink polarity, at typical. On the first sequencer the logic bench failed 13914 of 540140 checks, and ``biphasic_no_gap`` left 9.92 % of a phase's charge on the electrode, with the sink phase at 2290.6 pC against the source phase's 2539.4 pC.

The sequencer now works as follows.

- The history holds four samples of ``stby``, ``pol`` and ``code``, enough for both changes of a pulse.
- ``stby`` travels in the history with the codes, so a standby is taken after the codes still owed, and its clocks pay the delay back like clocks at code 0.
- A head sample at code 0 or in standby moves on to the last sample of its run of such samples in the history. A run of them pays back the whole delay in one step and keeps one clock, or two around a change of polarity.
- A live head that meets a change waits for it, and only a full history drops it.

We chose the last rule with a Python model of the sequencer, run outside the project over at least 20000 random host sequences of three pulses each, with phases of 1 to 20 clocks, gaps of 0 to 5 clocks and standby windows in the rest. The model gave the least number of clocks at code 0 or in standby between pulses that loses no clock. Dropping only repeats of the head sample needed nine or more, because a short standby in the rest stopped the drain. Dropping any code-0 or standby sample of the head's polarity needed seven, or six when the edge that moves ``pol_q`` dropped them too. Moving on to the last sample of the run, whatever its polarity, needs five, and the bench passes with five on the RTL.

The rule has three effects that the datasheet states.

- Every clock of a biphasic pulse of either phase order and any gap is kept when at least five clocks at code 0 or in standby separate pulses. The bench runs exactly five.
- The interphase gap can be shorter than presented by as many clocks as the first phase waited, never below two clocks, so the second phase starts on time. The bench checks both limits.
- A standby that starts while clocks are owed is taken that many clocks late and shortened by as many, so one of at most the owed clocks plus one passes as code 0 with ``stby_q`` low.

A host that leaves fewer than five clocks between pulses, or changes ``pol`` more than twice within a pulse, can fill the history, and the sequencer then drops the live head rather than move ``pol_q`` under a live code. The bench's random sequences break the bound on purpose, and it counts and prints the codes that they lose as ``random_dropped_codes`` without failing.

The four-sample history brings the logic from 45 to 68 flops. The figures of the new sequencer come from ``signoff sim signoff/sustain_sink.toml logic --corner tt --out build/logic`` and from ``signoff sim`` of ``biphasic_no_gap`` at tt. Those of the first sequencer come from the same bench and reset test run in Icarus on its RTL, and from the same ``biphasic_no_gap`` run.

=======================================  ===============  ===============
figure                                   first sequencer  now
=======================================  ===============  ===============
logic bench checks                       540140           546729
of them on the polarity sequence         308728           309520
of them on standby                       38158            36642
of them on the order of loaded codes     149574           156887
directed pulses                          10080            10080
rises of ``stby_q``                      6575             4835
codes lost in the random sequences       421              200
logic bench failures                     13914            0
reset test, sampled bits                 823788           823788
reset test, unknown bits                 0                0
``biphasic_no_gap`` residual at tt       9.92 %           0.094 %
=======================================  ===============  ===============

Logic flow
----------

``sh flow/run.sh`` takes ``sink_logic`` through the kit's stock OpenROAD flow scripts on the sg13g2 standard cells, from the SystemVerilog through yosys's slang front end to a routed, filled layout. It then times the routed design at the slow and the fast corner, one corner per OpenROAD session, and prints the five flow figures. The ``flow`` bench of ``signoff/sustain_sink.toml`` runs the same script, and ``make flow`` runs that bench. The flow works in ``$SIGNOFF_DIR`` under signoff and in ``/tmp/sustain_sink_flow`` otherwise, so nothing lands in the repository or in the flow scripts' own tree.

We close the logic at a 10 ns clock period (100 MHz). The code changes at 2 MS/s, so the DAC alone would allow 500 ns, but the host may clock the register from its own faster clock rather than from a 2 MHz strobe. At 10 ns the polarity sequencer, the decoder, the register and the port budgets of 2 ns on each side still leave 4.9 ns of setup slack at the slow corner, so the period costs nothing in area and covers any host clock up to 100 MHz.

The constraints in ``flow/sink_logic.sdc`` are these.

==========================  ==========================================================
item                        value
==========================  ==========================================================
clock                       ``clk``, 10 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold
on-chip variation           early 0.95 and late 1.05, on cell and net delays
code, pol, stby, outputs    2 ns input and output delay, sg13g2_buf_4 driving, 10 fF load
synchronised reset          recovery and removal from ``reset_sync[1]`` to the 66 clears
``rst_n``                   false path
==========================  ==========================================================

``rst_n`` clears both synchroniser stages asynchronously, and its release can only reach the first stage's output, where the second stage takes up any metastability. Its paths are therefore false. The release that matters runs from the second stage to the asynchronous clears of the 66 registers of the polarity sequencer, the standby registers and the output register, and OpenSTA times it with recovery and removal checks at both corners.

The flow follows signoff's notes for this kit. It repairs both corners at once (``CORNERS = slow fast``, with a 0.1 ns hold and setup margin), builds the clock tree with clusters of at most 8 sinks, lays tracks at 0.48 um by 0.42 um, routes with a layer adjustment of 0.3 and fills with the filler cells alone. Timing repair after the tree runs from ``flow/post_cts.tcl``, which reads the SDC again with the clock propagated. The fillers go in before detailed routing, so that the router's last count covers them.

``flow/timing.tcl`` reads the final database and the flow's extracted SPEF with one corner's Liberty and our SDC. It prints the worst slack of each kind of check, and then times the worst register-launched path again with the derates removed. The ratio of the two arrival times is the derate that ``derate_pct`` reports, so a derate that the timer did not apply cannot pass. ``flow/figures.py`` takes the worst slack over both corners, counting recovery with setup and removal with hold, and fails when a report, a corner, a recovery or removal check or a derate line is missing.

The last run of the ``flow`` bench gave these figures.

=====================  ==========  ==========  =========
figure                 slow        fast        reported
=====================  ==========  ==========  =========
setup slack            4.908 ns    6.623 ns    4.908 ns
hold slack             0.308 ns    0.099 ns    0.099 ns
derate                 5.000 %     5.000 %     5.000 %
DRC violations                                 0
antenna violations                             0
=====================  ==========  ==========  =========

The worst setup slack is the path from the ``code[3]`` port through the sequencer to the output register's ``therm[1]`` at slow, and the worst hold slack is the history's ``history[6]`` feeding ``history[16]`` directly at fast. Hold repair after the clock tree aims at a 0.1 ns margin, and the routed design leaves 0.099 ns on that path. The routed block is 169.0 um square with 354 standard cells besides the fillers (6359 um2 of cells, 68 of them flops), and the bench took about two minutes on two cores. The flow's extraction rules hold one parasitic corner, so both corners are timed with the same SPEF. LVS of the routed logic was not run.

Yield model and agreement run
-----------------------------

``model/dac.py`` holds the model's equations. The output current at each code is the sum of the selected cells' currents. Each cell gives its mismatch-free current at the reference core voltage times one plus its random error, scaled by its relative output slope times the distance of the core node from that reference. The core node and the IOUT current come from the protection block's curve at the array's total current, and two passes of that loop settle it. A cell's random error is the mean of its units' errors, whether the units sit in parallel (unary, 8 and 4 uA) or in series (2 and 1 uA).

The ``model`` bench (``python3 -m model.bench``) makes three block runs at its corner before it draws anything.

- ``benches/model/array_cells.sp`` turns each cell on alone in the extracted array, with the plain corner models, and reads its current with CORE_OUT at 0.5 V and 0.9 V. These are the mismatch-free cell currents and their slopes.
- ``benches/model/protection_curve.sp`` sinks 0 to 262 uA from CORE_OUT of the extracted protection block with IOUT at VDDH, and reads the core voltage and the IOUT current.
- A deck written from the extracted array copies each of the 69 VBN-gated unit devices, with its own extracted sizes, onto a common gate at the mismatch-free VBN and a drain at the bias replica's unit drain voltage. It runs with the row's mismatch models and seed. The spread of the 69 currents is the unit sigma of that sample.

The model then draws 1000 arrays from ``SIGNOFF_SEED`` and prints the INL and DNL yields, the unit sigma, the 99th percentile and the worst of the samples' largest \|INL\| and \|DNL\|, and the mismatch-free INL. The unit sigma changes from one seed to the next (0.32 % to 0.56 % over the six samples of ``make model``), and so do the percentiles, so the two samples of each corner never print the same figures.

Mismatch-free currents under a mismatch header
   The mismatch rows give the bench a header that loads the kit's mismatch sections. The mismatch-free block runs therefore use a copy of that header in which each ``_mismatch`` section is replaced by the plain section of the same corner. A header without any mismatch section stops the bench, because it could not then measure a unit sigma.

Unit deck that missed a slip
   The first unit deck put each unit copy under a copy of the cascode of the 4 uA cell, which the script found as the one cascode over a single unit. The planted fault that moves the 8 uA cell's second unit onto the 4 uA cell's net leaves no such cascode, so the model stopped with an error instead of showing the fault. The units now take their drain voltage from the bias block's replica of a unary cell, which the array run reads, and the deck needs nothing from the array's wiring but the unit devices themselves.

Operating points of the agreement sweep
   The first ``agreement`` bench ran the whole DAC through ``alter`` and ``op`` at every cell off, each cell alone and the 256 codes, 276 operating points in one ngspice run per sample. Every operating point needed gmin stepping, because each ``op`` starts cold and the cross-coupled driver latches flip between codes. A DC sweep of the codes through behavioural control sources, started from the previous point, was no faster, because Newton does not converge from the old latch state. KLU failed the first operating point outright, and more Newton iterations only made each point slower. ``.option noopiter`` skipped the plain Newton attempt and cut a short test sweep by about a sixth, but one sample still took 9 minutes at fast and 14 to 15 minutes at slow in a whole run with seven other simulations beside it, and the nine samples were the largest single cost of CI. The bench now steps the codes as one transient (below). The op loop stays as ``benches/agreement_op.sp`` for the check against it.

The ``agreement`` bench (``python3 -m model.agreement``) runs the whole DAC once per sample, with the extracted unit array, protection block, bias block and 19 switch drivers, as one transient staircase in ``benches/agreement.sp``. One ngspice run holds the sample's mismatch draw throughout.

- IOUT is held at VDDH by a voltage source, as in the protection block run.
- ``model/staircase.py`` writes one PWL source for each driver input D0 to D18, behind the static rig's 1 kOhm. Step 0 has every cell off, steps 1 to 19 each cell alone, and steps 20 to 275 the codes 0 to 255.
- Each step holds for 10 us. A control that changes takes a 0.2 ns edge at the start of the step.
- The sample of each step is the solver's own point at its end, which is also the breakpoint of the next edge. ``linearize`` on the hold as tran step picks these points out, since ``meas`` rounds a result to seven digits. With 3 us holds at tt the end point sat closer to the op loop than averages over the last 0.1 to 0.5 us of each step, so we take the point.

The deck gives the reason beside each setting.

============  ========  ===========================================================================
setting       value     reason
============  ========  ===========================================================================
hold          10 us     VDDF recovers from the drivers' switching charge through 40 kOhm and 60 pF,
                        about 3 us at slow. There the 10 us sample is within 0.11 nA of a 20 us one.
edge          0.2 ns    with 1 ns edges the run stopped at "Timestep too small" (note below)
``trtol``     100       only the settled end of each step is used. With 3 us holds, 31 points per
                        step against 53 at the default of 7, and no sample moved by more than 5 pA
largest step  2 us      three or four points cross the settled part of each hold
============  ========  ===========================================================================

The script then checks the staircase table before it uses any current. Every step must be there in order, each sampled at the end of its hold, and the last time point of the run must be the planned stop. After "Timestep too small" ngspice carries on with the control block on the transient cut short, so a run that stopped could otherwise pass. ``tests/test_staircase.py`` covers a complete table with known currents, a table cut short, a full table from a run that stopped, a missing step, a repeated step, a table sampled mid-step, a garbled field and a log without the end time.

``make agreement-check`` runs both methods on the mismatch-free netlist at tt through the ``agreement_check`` bench, which no row names, so it stays out of CI. ``model/agreement_check.md`` keeps its record. In the run of ``signoff sim signoff/sustain_sink.toml agreement_check --corner tt -j 1 --out build/agreement_check`` on the extracted core the two methods agree far inside 0.002 LSB.

========================================  ==========================  ============
steps                                     largest difference (LSB)    where
========================================  ==========================  ============
every cell off and each cell alone (20)   0.0000002                   cell 0 alone
codes 0 to 255                            0.0000103                   code 249
========================================  ==========================  ============

The op loop took 255 s and the staircase 74 s in that run, one after the other on one core. The run times of the bench itself come from ``signoff sim signoff/sustain_sink.toml agreement --corner CORNER --samples 2 -j 1 --out build/agr_CORNER`` at slow and fast and from the three samples of ``signoff sim signoff/sustain_sink.toml agreement --corner tt -j 2 --out build/agr_tt``, all on the extracted core. ``signoff sim`` takes no single sample, so each time is one sample's, from its first block run to its last figure, read from the times of the files in its run folder. The machine ran other simulations beside them.

======  ======  ===========================  ================
corner  sample  time of one sample (s)       ``inl_error_lsb``
======  ======  ===========================  ================
tt      1       82                           0.0366
tt      2       79                           0.0374
tt      3       80                           0.0379
slow    1       89                           0.0056
slow    2       79                           0.0067
fast    1       109                          0.0326
fast    2       130                          0.0324
======  ======  ===========================  ================

The staircase itself takes 70 to 120 s of each sample, and the model's block runs the rest. Fast is the slowest corner here, and every sample stays under the aim of 4 minutes on one core. The bench's ``minutes`` is 10, several times the longest sample here, so that a CI machine busy on all eight cores still fits.

Staircase stopped at the dump clamp
   A staircase with 1 ns edges, 3 us holds and a largest step of 0.5 us stopped at tt at 252 us, the step from code 63 to 64, with "Timestep too small; trouble with dparea-instance d.xdut.xprot.x34.d1", the area part of the dump clamp diode. Runs with other settings stopped at other steps where cells turn off as others turn on, such as codes 19 to 20 and 111 to 112, and a 10 ns edge stopped at code 1 to 2. A snapshot of the run just before the edge reproduced the stop in seconds, and with ``set ngdebug`` it showed NaN node voltages. The step had grown to 0.2 ns inside the edge when Newton failed, and no retry converged again however small the step, so the diode named in the message is only where the convergence test gave up. Tolerances and solver options (``itl4``, ``abstol``, KLU, a breakpoint 20 ns ahead of each edge) left the stop in place or moved it to another code. Backward Euler and the trapezoidal rule got past the first stop, but Euler took three times the points and the trapezoidal rule rang from point to point by up to 9 nA. With 0.2 ns edges the first step after the breakpoint is 20 ps, and none of the 23 full staircases we have run with them, at tt, slow and fast, with holds of 3 to 20 us and in and outside ``signoff sim``, has stopped. The table check above fails any run that does.

Hold too short at slow
   3 us holds put every sample of a tt staircase within 0.04 nA of the op loop, so we took them first. At slow the samples were still moving. One-off runs of the first slow sample's netlist put the 3 us samples up to 0.89 nA from those of 10 us holds, on code 240, as VDDF recovered with about 3 us through the wcs resistor and capacitor. That is under 0.002 LSB but not well under it. A run with 20 us holds put the 10 us samples within 0.11 nA, and 10 us holds with a largest step of 2 us ran no slower at slow than 3 us holds with 0.5 us steps.

The agreement script converts each lone cell's rise of IOUT back into array current through the protection curve, and moves it from its own core voltage to the reference voltage with the cell's slope. The model then predicts all 256 codes from those 19 currents, and ``inl_error_lsb`` is the largest difference between the model's and the transistors' endpoint INL. With the staircase the difference is 0.006 to 0.007 LSB at slow, 0.032 to 0.033 LSB at fast and 0.037 to 0.038 LSB at typical (table above), as it was with the op loop in the last whole run. At typical and fast it is a smooth bow, largest near code 128, where the transistors' INL sits above the model's. In the op loop's last whole run the model's full-scale current, built from the lone cells, was 0.15 uA above the transistors' in the first typical sample. The model holds each cell's dump-side switch at the 0.5 V of the array run, while CORE_DUMP in the whole DAC rises from about 0.49 V at code 0 to 0.68 V at full scale. We have not checked whether that accounts for the bow.

Core node staircase
-------------------

The ``core_node`` bench steps the whole DAC through the 256 codes with IOUT held at VDDH by the bench's source. It runs the extracted unit array, protection block, bias block and 19 switch drivers, and CI runs it seven times (tt, slow and fast, and two fixed-seed mismatch samples at slow and at fast). It used to take one ``op`` per code through ``alter``, with gmin stepping at every code, and took 545 s at tt and 442 s at slow in the runs below. The bench is now one transient code staircase in ``benches/core_node.sp``, like the agreement staircase above.

- ``benches/include/code_staircase.spice`` holds one PWL source for each driver input D0 to D18, behind the static rig's 1 kOhm. ``python3 -m model.staircase --write-codes benches/include/code_staircase.spice`` writes it from the same code as the agreement controls, and a test holds the committed file to the generator's output.
- Code k starts at k times the hold, code 0 first. A control that changes takes a 0.2 ns edge at the start of the code.
- Each code is sampled at the end of its 16 us hold, on the solver's own point, as in the agreement deck.
- The deck writes ``core_node.dat`` with the columns and code order of the op loop, so ``analysis.linearity``, ``analysis.ratings`` and ``analysis.oplog`` read it unchanged. It also writes ``core_node_steps.dat`` with the sample time of each code.
- ``python3 -m model.staircase --table core_node_steps.dat`` runs first among the post scripts. It applies the agreement table check to the 256 codes and fails the run when a code is missing or the transient ended early. The post scripts are joined by ``&&``, so a failed check leaves the bench without its script figures, and the deck prints its own figures only when every code is in the table.

The op loop stays as ``benches/core_node_op.sp`` under the bench ``core_node_op``, which no row names.

Staircase against the op loop
   We ran both decks once at tt and once at slow without mismatch, on the extracted array and protection block.

   - ``signoff sim signoff/sustain_sink.toml core_node --corner CORNER --samples 0 -j 1 --out build/cn_CORNER``
   - at tt, ``signoff sim signoff/sustain_sink.toml core_node --corner tt --samples 0 -j 1 --out build/cnop_tt``, run before the change, when ``core_node`` was still the op loop
   - at slow, ``signoff sim signoff/sustain_sink.toml core_node_op --corner slow --samples 0 -j 1 --at vddh=3.6 --out build/cnop2_slow``, with ``noopiter`` in the op deck (note below)

   The differences are staircase minus op loop, over the 256 rows of ``core_node.dat`` and over the figures that the bench prints. A code current in LSB is divided by the op loop's endpoint LSB.

   ============================================  ====================  ====================
   quantity                                      tt                    slow
   ============================================  ====================  ====================
   code current                                  -0.000006 LSB, 255    -0.000021 LSB, 240
   VDDF                                          +0.0051 mV, 80        -0.0143 mV, 48
   IBG                                           +0.0040 mV, 80        -0.0109 mV, 32
   VSH                                           +0.0014 mV, 1         -0.0021 mV, 1
   MID, DMID, IBM                                +0.0012 mV, 1         -0.0018 mV, 1
   VPC, PC                                       +0.0010 mV, 1         -0.0015 mV, 1
   VGH                                           +0.0003 mV, 112       -0.0012 mV, 80
   CORE_OUT, CORE_DUMP                           +0.0002 mV, 112       -0.0010 mV, 32
   HR, VPM                                       0.0001 mV or less     0.0006 mV or less
   IOUT, VDDH, VDD, VBN, VBC                     under 0.0001 mV       under 0.0001 mV
   ============================================  ====================  ====================

   Each entry gives the largest difference and the code where it occurs. The figures moved as follows.

   ==================================================  ===============  ===============
   figure                                              tt               slow
   ==================================================  ===============  ===============
   ``vcore_max_v``, ``vcore_out_max_v``, ``vgh_v``     under 0.01 uV    under 0.01 uV
   ``vcore_dump_max_v``, ``vcore_fs_v``                +0.04 uV         -0.15 uV
   ``static_inl_max_lsb``                              +0.0000024 LSB   -0.0000179 LSB
   ``static_dnl_max_lsb``                              +0.0000003 LSB   -0.0000011 LSB
   ``static_lsb_ua``                                   -0.00002 nA      -0.00001 nA
   ``hv_max_v``                                        +1.4 uV          +0.6 uV
   ``ibg_max_v``                                       +2.7 uV          -1.7 uV
   ``lv_max_v``, ``lv_core_max_v``                     under 0.01 uV    under 0.01 uV
   ``hv_max_device``, ``op_fallbacks``                 equal            equal
   ==================================================  ===============  ===============

   The deck prints its five figures to six digits, and they read the same in both decks. The differences of those five come from ``core_node.dat``.

Hold
   VDDF recovers from the drivers' switching charge through 40 kOhm and 60 pF, and it sets the hold. Codes where many cells switch settle slowest, such as code 240, where the last unary cell turns on and four binary cells turn off. We ran the staircase with other holds through ``--at hold=...`` on the same command and compared each with the op loop of the table above. The points are the transient's time points.

   ======  ======  ================  ====================  ======================  =========  ==================
   corner  hold    code current      VDDF                  largest other node      points     wall time
   ======  ======  ================  ====================  ======================  =========  ==================
   tt      4 us    0.00024 LSB       0.41 mV, code 16      IBG 0.32 mV             7292       115 s
   tt      10 us   0.000011 LSB      0.0015 mV             VSH 0.0043 mV           8059       133 s
   tt      16 us   0.000006 LSB      0.0051 mV             IBG 0.0040 mV           8826       115 s
   slow    6 us    0.00043 LSB       0.35 mV, code 240     IBG 0.26 mV             7548       120 s
   slow    10 us   0.00012 LSB       0.10 mV, code 240     IBG 0.076 mV            8059       129 s
   slow    16 us   0.000021 LSB      0.014 mV              IBG 0.011 mV            8826       122 s
   ======  ======  ================  ====================  ======================  =========  ==================

   At slow the VDDF error falls by about 3.5 from 6 to 10 us, a time constant near 3 us. 10 us held the code currents far inside 0.002 LSB but left VDDF 0.1 mV from the op loop, the whole of what we allow the node voltages, so we took 16 us. Each code costs about 27 time points in its edge and one for every 2 us of hold, so the longer hold adds a tenth to the points. The wall times here moved more with the load of the machine (6 to 9 on 8 cores) than with the hold.

Run time
   The runs of one corner are ``signoff sim signoff/sustain_sink.toml core_node --corner CORNER --samples 0 -j 1 --out build/cn_CORNER``, and the mismatch samples come from ``signoff sim signoff/sustain_sink.toml core_node --corner slow -j 2 --out build/cn_slow_mismatch``. The wall time is that of the whole command under ``/usr/bin/time``, extraction of the two blocks included. The ngspice time runs from the deck to the log in the run folder. The machine ran other simulations beside them.

   ============================  ============  =======  ======  ===============  ============
   run                           wall time     ngspice  points  ``vcore_max_v``  ``hv_max_v``
   ============================  ============  =======  ======  ===============  ============
   tt, ``build/cn_tt``           115 s         108 s    8826    0.75682 V        2.7000 V
   slow, ``build/cn_slow``       117 s         110 s    8826    0.75700 V        2.7000 V
   fast, ``build/cn_fast``       132 s         125 s    8824    0.76415 V        2.7000 V
   slow, mismatch-free           222 s in all  104 s    8826    0.75700 V        2.7000 V
   slow, sample 1                              102 s    8953    0.76048 V        2.6945 V
   slow, sample 2                              113 s    8876    0.75594 V        2.6929 V
   ============================  ============  =======  ======  ===============  ============

   The last three rows are the three runs of the mismatch command, two at a time on two cores.

   The op loop took 545 s at tt in ``build/cnop_tt`` and 442 s at slow with ``noopiter`` in ``build/cnop2_slow``, each on one core beside other runs. Every ``core_node`` row is met at tt, slow and fast, and in the two mismatch samples at slow. We did not run the mismatch samples at fast. ``minutes`` of the bench is 10, several times the longest run here, so that a CI machine busy on all eight cores still fits.

Op loop failed at code 7 at slow
   The first op loop run at slow, ``signoff sim signoff/sustain_sink.toml core_node --corner slow --samples 0 -j 1 --out build/cnop_slow`` before the change, failed after 857 s. At code 7, dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed ("Timestep too small; trouble with dparea-instance d.xdut.xprot.x35.d1"), and the loop went on with an empty plot. We added ``.option noopiter`` to ``benches/core_node_op.sp``, as in the agreement op loop, and ``core_node_op`` at slow then passed every code in 442 s (``build/cnop2_slow`` above). Over the other 255 codes the two op runs agree within 0.000002 LSB.

Figures lost after linearize
   The first staircase run stopped in its control block with "vector rows is not available". ``linearize`` makes a new plot, and the vector that held the number of complete codes stayed in the transient plot. The deck now compares the string variable that it set from that vector.

Ramp run time
-------------

The ramp bench runs the 256 codes at 2 MS/s through the logic in d_cosim, the switch drivers and the whole DAC into the electrode model, with the unit array and the protection block extracted and the bias block, the drivers and the logic-output buffers as schematics. A CI run has 25 minutes on 8 cores and 160 minutes of summed run time, and the three ramp runs alone took over 20 minutes each. We looked for where the time went on a short copy of the deck and then changed only the step control. Every code still passes through the logic and keeps its full 500 ns period, with the same stimuli, electrode, saved nodes and rows.

Short deck
   We took the deck that ``signoff sim signoff/sustain_sink.toml ramp --corner tt --samples 0 -j 1 --out build/ramp_tt_before`` wrote for the first cut, stopped its ``.tran`` at 18.3 us after the first 32 codes, and added ``rusage all`` before ``quit``. Each trial changed one thing and ran with ``ngspice -b`` in one to two minutes. We compare the trials by their Newton iterations, because the machine was shared with other runs (load average 7 to 12 on 8 cores). Device evaluation takes 72 % of the run, so the time follows the iterations. KLU changed no count, and the trials from xtrtol 14 on ran with it.

============================================  ==========  ========  ========
short deck, first 32 codes at tt              iterations  accepted  rejected
============================================  ==========  ========  ========
first cut, 10 ns maximum step, trtol 1        20776       6114      1306
100 ns maximum step                           17867       4555      1301
xtrtol 7                                      13693       4171      632
100 ns and xtrtol 7                           10858       2769      608
100 ns and xtrtol 14                          9661        2418      479
100 ns and xtrtol 30                          7622        2077      255
100 ns and xtrtol 70, the CI deck             6702        1843      158
============================================  ==========  ========  ========

In the first cut each 500 ns clock period held 98 accepted steps in the 5 ns after the rising clock edge, where the register loads and the 19 switch lines move, 25 in the 11 ns around the falling edge, where the codes change, 52 in the rest of the period and 36 rejected steps. In the CI deck these are 28, 12, 11 and 4. On the short deck every trial of the table gave the same code currents as the first cut within 0.00005 LSB, and the same ratings within 0.02 mV.

The other candidates each went on top of the 100 ns step and xtrtol 7.

============================================  ==========  ========  ========
change on top of 100 ns and xtrtol 7          iterations  accepted  rejected
============================================  ==========  ========  ========
none                                          10858       2769      608
clock and code edges 100 ps instead of 1 ns   12204       3214      800
clock and code edges 10 ns                    11085       2715      722
clock fall and code edges 100 ns              10296       2536      615
no 1 kOhm and 5 fF on clock, reset and codes  10421       2544      594
no logic-output buffers                       9987        2586      542
PWL sources in place of bridges and d_cosim   10117       2872      538
electrode shorted to VDDH                     10858       2769      608
only IOUT and its current saved               10858       2769      608
KLU in place of Sparse 1.3                    10858       2769      608
============================================  ==========  ========  ========

- The code edges start with the clock's falling edge and share its breakpoints. Faster or slower bench edges moved the iterations by 12 % up to 5 % down, so we kept them as they were.
- The bridges and d_cosim cost 7 % of the iterations and the 19 buffers 8 %, with 76 of the deck's MOS devices. Both are the logic path that the ramp has to run, so they stay.
- The electrode changes no count, since its 100 nF moves slowly (IOUT falls from 3.3 V to 2.88 V over the run at typical). Saving two vectors instead of 22 changes no count either, and its time stayed within the machine's spread, so we kept every node that the ratings script reads and every accepted point.
- KLU took 59.9 s of transient time against 83.7 s for Sparse 1.3 when both ran side by side, with the factor time down from 16.3 s to 2.6 s.

Whole runs
   We ran the whole bench at each corner with ``signoff sim signoff/sustain_sink.toml ramp --corner CORNER --samples 0 -j 1 --out build/ramp_CORNER``, with ``build/ramp_tt_before`` for the first cut and one folder per trial deck. The times are the wall times of the whole command under ``/usr/bin/time``, with other runs on the machine.

========================================  ========  ========  ========
deck                                      tt        slow      fast
========================================  ========  ========  ========
first cut                                 1085 s    not run   not run
100 ns, xtrtol 7, KLU                     471 s     502 s     not run
100 ns, xtrtol 70, KLU, the CI deck       236 s     222 s     155 s
========================================  ========  ========  ========

The first cut wrote 45450 rows (16.4 MB) into ``ramp.dat`` at typical and the CI deck 13488 rows (4.9 MB). These are the figures that the bench printed.

================  ===========  =========  =========  =========
figure            tt, first    tt, CI     slow, CI   fast, CI
================  ===========  =========  =========  =========
iout_min_v        2.8824       2.8824     2.5837     3.1802
inl_max_lsb       0.078        0.077937   0.03259    0.11119
dnl_max_lsb       0.036492     0.036338   0.0337     0.058074
inl_worst_code    136          136        7          136
dnl_worst_code    248          248        16         248
fs_ua             254.5        254.5      253.9      255.85
zero_ua           0.27167      0.27167    0.24815    0.295
lsb_ua            0.99698      0.99698    0.99473    1.0022
lv_max_v          1.2          1.2        1.08       1.32
hv_max_v          2.4854       2.4859     2.2602     2.7116
hv_max_device     0            0          0          0
lv_core_max_v     0.75557      0.75556    0.754      0.76448
ibg_max_v         0.32588      0.32588    0.17612    0.48316
op_fallbacks      0            0          0          0
================  ===========  =========  =========  =========

Every row of the ramp is met at each corner. To compare the code currents we sampled both ``ramp.dat`` files at typical with ``sample_codes`` of ``analysis/ramp.py``, over the same 50 ns windows as the rows, and divided the differences by the first cut's endpoint LSB. The largest difference is 0.00010 LSB, at code 255.

The linearity figures moved with the code currents, ``dnl_max_lsb`` the most by 0.00015 LSB. The voltages moved by 0.012 mV or less, apart from ``hv_max_v``, which rose by 0.4 mV. That figure is the gate-to-body voltage of the output shield, reached in the last 50 ns of the run, after the final edge wraps the code from 255 to 0 and while VSH is still recovering from that step at the end of the run.

``minutes`` of the ramp bench went from 40 to 10.

Fine-step reference
   The 10 ns step and trtol of 1 are out of CI, but a designer may want them back after a change to the circuit. ``make ramp-reference`` runs the deck at typical with ``fine_steps`` at 0 and 1, where 1 brings back the first cut's step control, and writes ``doc/ramp_reference.md``. It fails when a code current of the CI deck is more than 0.002 LSB away from the reference. The whole target took 461 s on two cores, with the machine less loaded than in the runs above, and gave a largest difference of +0.00010 LSB at code 255. The reference printed the same figures as the first cut, with INL and DNL within 0.000002 LSB.

Standby and wake
----------------

The notes below come from the first cut of the standby switches and the wake boost in ``cascode_bias``, run as a schematic in ``benches/bias_wake.sp`` with the unit array's schematic at code 255, both core nodes held at 0.5 V and IBG held at 0.4 V. The bench enters standby at 0.1 us, gated IREF and all, and drops STBY at 2.1 us. Its wake time runs from STBY falling to the last moment the array current is more than 0.5 uA from its value 5 us later. The runs are ``signoff sim signoff/cascode_bias.toml bias_wake --corner CORNER --schematic --out build/wake/NAME``, or the deck that such a run wrote, run again by ngspice with the netlist of the design in question.

We made three attempts at a wake boost. None meets the 1 us row at every corner, and none is in the block now. The note "Boost taken out" below gives the reason, and the block keeps only its standby switches.

=========================================================  ===========  ===========  ===========
design                                                     tt           slow         fast
=========================================================  ===========  ===========  ===========
switches alone, no boost                                   2175 ns      1953 ns      2508 ns
1. boost copying the replica's shortfall seven times       1306 ns      1417 ns      1442 ns
2. as 1, with 100 kOhm damping on the replica's drain      954 ns       1084 ns      487 ns
3. as 2, with an NMOS boost feed, the end detector         1128 ns      1134 ns      608 ns
   switched off outside the wake and the VBC capacitor
   behind xrb
=========================================================  ===========  ===========  ===========

The second design is faster, but it leaks into VBN and carries VDD ripple at fast (the second and third notes below), so it does not count. The third design gives these figures in the runs above.

==========================================  ===========  ===========  ===========
figure                                      tt           slow         fast
==========================================  ===========  ===========  ===========
wake time                                   1128 ns      1134 ns      608 ns
VBN above its final value during the wake   0 mV         0.47 mV      0 mV
IBG peak during the wake (final value)      16.61 uA     16.77 uA     16.62 uA
                                            (16.61 uA)   (16.68 uA)   (16.59 uA)
IREF pin peak during the wake               0.81 V       0.95 V       0.66 V
standby current from VDD, IREF off          0.014 uA     0.011 uA     0.125 uA
standby current from VDD, IREF on           16.01 uA     16.01 uA     16.06 uA
standby power, IREF on, IREF counted        19.2 uW      17.3 uW      21.2 uW
VBN in standby, IREF on                     37 mV        35 mV        44 mV
array current in operation                  254.27 uA    253.67 uA    255.54 uA
VDD ripple in the array current             0.0012 LSB   0.0023 LSB   0.0009 LSB
==========================================  ===========  ===========  ===========

What is left of the wake at tt and slow is the boost's end. While the boost runs, the replica's drain and with it the whole reference stack sit above VBN by the sense diode's gate voltage, up to 0.3 V in the last half microsecond, so VBC is high by the same amount and the array current reads high even once VBN is close. When the latch closes the replica diode, the charge of the stack (about 1 pF) lands on VBN, and what it leaves is settled by the plain replica's 300 ns time constant. At slow the sense diode has the highest threshold, so both effects are largest there. The IREF pin also rises to 0.95 V at slow with VDD at 1.08 V, which the reference generator must allow for.

Three fixed-seed mismatch samples at each corner (``--samples 3``) gave wake times of 1106 to 1156 ns at tt, 1132 to 1144 ns at slow and 637 to 945 ns at fast, with VBN at most 0.45 mV above its final value. A one-off run of the same deck with VDD and the switch gates ramped from 0 V in 1 us, STBY held low and IREF on, brought the array current to its operating value at every corner. The latch came up disarmed there, so the plain replica charged VBN.

The whole DAC wakes more slowly than the block. ``signoff sim signoff/sustain_sink.toml wake`` with the third design read 2295 ns at tt, 2172 ns at slow and 2556 ns at fast on its schematic, and 2684 ns at tt on its extracted layout, against the 1 us row. The next two notes give the causes and what we did. With the switches alone the same bench reads 2403 ns at tt, 2266 ns at slow and 2453 ns at fast, and the row stays in ``signoff/pending`` with these figures and the three attempts above.

Core nodes collapsing during the wake
   In the whole DAC both hv stacks take their gate from VGH, which IBG charges only once VBN is up, so VGH needs 400 to 600 ns to reach its level. The boosted VBN turns the units on within 50 ns, and with the output cascode still off the array pulls CORE_OUT from 0.68 V to 5 mV, so every unit runs in deep triode. When VGH arrives and CORE_OUT climbs back to 0.5 V, the units pass into saturation and give up about a third of their channel charge to the gate line. At tt VBN then stood 48 mV above its final value 450 ns after the edge, IOUT peaked at 400 uA, and the plain replica took until 2.3 us to pull VBN back within 0.5 LSB. The boost only sources current into VBN, so it cannot take that charge out. A fix has to bring VGH up before the units conduct, for example a VGH precharge in the protection block at STBY falling, which case E2 allows only if the VGH mirror cascode is watched, or has to hold both core nodes up during the wake. Neither is built.

Boost taken out
   With the third boost drawn and extracted, ``make corners`` found no operating point of the whole DAC at ss and -20 C with VDDH at 3.0 V, and ``signoff sim`` of ``compliance`` at slow then needed the transient fallback or failed outright. Dynamic and true gmin stepping, source stepping and the transient fallback all failed, and neither more iterations nor nodesets on the latch and the bias nodes helped. The same deck with the block of commit e0c511b, or with that block and the standby switches alone, converged by dynamic gmin stepping. The latch's detector node sits between two devices that carry only leakage when no wake runs, which is the likeliest cause. Since the boost bought no wake time in the whole DAC, we took it out and kept the two switch stacks, which redrew the block at 234.2 um by 262.3 um with DRC and LVS clean.

Plain switches too slow
   With only the standby switches, VBN charges from IREF alone, and the array current took 1953 to 2508 ns to settle within 0.5 uA. Near its end VBN settles with the 45 to 62 pF of unit gates over the replica's gm, about 300 ns, so charging faster and then handing over does not help unless the handover is already within a few tenths of a percent. We separated the replica's drain from VBN during the wake and put a diode (``xsense``) between them, which carries IREF less the replica current into VBN. A mirror of it seven times as wide draws that shortfall again from VDD, so VBN charges eight times faster and settles with an eighth of the time constant. The boost ends at zero error without any reference of its own, and a latch closes the replica diode once the boost current has nearly vanished.

Boost overshoot from the stack's lag
   The first boost overshot VBN by 4.3 to 6.1 mV and settled in 1306 to 1442 ns. The replica's drain carries the resistor stack and, behind it, the VBC capacitor and the array's cascode gates, about 1 pF in all, so it fell well behind VBN and the boost ran on after VBN had arrived. A 100 kOhm resistor between the replica's drain and VBN lets the drain relax in about 100 ns. The overshoot fell to 1.3 mV at slow in the second design and to 0.48 mV in the third.

Boost feed leaking into VBN
   The first boost drew its current through a 10 um by 0.13 um PMOS from VDD, off outside the wake. At fast and 85 C that PMOS leaked into the boost's drain, the boost device passed it into VBN, and with the end detector's leakage (next note) the full-scale current rose by 0.72 uA, while the n-well under the PMOS drain carried VDD ripple to the same node and the array current saw 0.2 LSB of it. A 1 um long PMOS still gave 0.056 LSB. An NMOS feed gated by the wake signal has no junction on VDD facing the boost's drain, and the array ripple fell to under 0.0025 LSB at every corner.

End detector on the bias lines
   The copy of the sense current that ends the boost was first as wide as the sense diode and fed a PMOS mirror on VDD directly. Outside the wake it leaked 0.3 uA of full-scale current into VBN at fast, and its overlap carried the mirror gate's VDD ripple. An NMOS switch gated by the wake signal now sits between the copy and the mirror, and the copy is a quarter of the sense diode's width, with the mirror's output four times its input to keep the threshold.

Standby switch leakage at fast
   A single 2 um by 1 um NMOS on VBN and a 1 um one on VBC, gated at VSS, leaked about 14 nA and 8 nA at fast and 85 C, which the replica takes out of IREF. The full-scale current fell by 0.34 uA against the same bench with the old block. Stacks of two devices, minimum width on VBC, leave 0.14 uA. The VBN stack must still take IREF to VSS in standby, which holds VBN at 35 to 44 mV with IREF left on.

Drawn block
   The wake devices, the latch and the standby switches stand in one row above the unit row, each terminal on a Metal2 stub up to a Metal3 track of its net, and the bias trunks cross the row on Metal4. ``signoff run signoff/cascode_bias.toml`` finds no DRC error and matches LVS. Its two bias rows do not run, because ``benches/bias_point.sp`` still places the block with seven ports. The bench on the extracted block, ``signoff sim signoff/cascode_bias.toml bias_wake --corner CORNER --out build/wake/extCORNER``, gives these figures against the schematic's.

   ===============================  ===========  ===========  ===========
   figure                           tt           slow         fast
   ===============================  ===========  ===========  ===========
   wake time, extracted             1303 ns      1808 ns      1565 ns
   wake time, schematic             1128 ns      1134 ns      608 ns
   VDD ripple, extracted            0.0105 LSB   0.0132 LSB   0.0089 LSB
   VBN overshoot, extracted         0 mV         0.23 mV      0.95 mV
   ===============================  ===========  ===========  ===========

   The detect line of the drawn block carries some 35 fF against a few fF in the schematic, so with the same 25 to 60 nA from xfloor the latch follows later, and the boost's end moves. A four times shorter xfloor with a four times wider mirror output made the schematic itself slower (1692 ns at slow), since the replica diode then closed while the stack still sat high, so we kept the first sizes.

Boost drain tied to VBN by an off channel
   The first drawn block gave 0.023 LSB of VDD ripple at fast against 0.0009 LSB in the schematic, and 0.028 LSB once the bias tracks ran nearest the devices under a VSS shield. The four fingers of xfeed couple about 7 fF of VDD onto the boost drain, and with its gate on VBN the xboost channel still conducts at VGS = 0 at fast and 85 C, so the coupled current reached VBN. With xboost taken out of the extracted netlist the ripple halved. The gates of xboost and the end detector's copy now reach the replica through a pass gate only during the wake and sit at VSS otherwise, which gave 0.010 to 0.015 LSB over the corners. Placing the detector at the end of the PMOS row, so that VBN's track no longer crosses the logic's lines, brought it to the figures above.
