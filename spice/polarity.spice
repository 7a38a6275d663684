.subckt polarity POL VGH VGO VGR VDD VSS

* POLARITY LOGIC
* Two inverters give POL_N and a buffered POL. Both read 0 while VDD is down.
xinn1 POL_N POL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1      $ four small hv gates of load
xinp1 POL_N POL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1        $ twice the NMOS width for even edges
xinn2 POL_B POL_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    $ twin of the first stage
xinp2 POL_B POL_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* CASCODE GATE SWITCHES
* Each pass PMOS and its hold NMOS share one gate, so each pair is an inverter on the VGH rail.
* The pass devices sit in their own n-wells on VGH, so no gate or well sees VDDH. Their length
* limits the charge rate of a newly-on cascode gate to a few uA, which the 16 uA replica can
* supply, so VGH sags instead of collapsing onto the cascode gate. It also keeps the leakage of
* the off pass device, at VSG up to 0.46 V, in the picoamperes.
xpo VGO POL_B VGH VGH sg13_hv_pmos w=1u l=2u ng=1             $ passes VGH to the output cascode in sink polarity
xno VGO POL_B VSS VSS sg13_hv_nmos w=1u l=1u ng=1             $ empties the output cascode gate in about 0.1 us
xpr VGR POL_N VGH VGH sg13_hv_pmos w=1u l=2u ng=1             $ twin of xpo for the source stack cascode
xnr VGR POL_N VSS VSS sg13_hv_nmos w=1u l=1u ng=1             $ twin of xno

* GATE CAPACITORS
* The pass device leaves each cascode gate behind some 100 kOhm, so the switch edges that
* couple into the gate would no longer meet the 2 pF on VGH. A MIM on each gate holds it, and
* the slow pass device charges it within the 2 us gap of a biphasic pulse.
xcgo VGO VSS cap_cmim w=20u l=20u                            $ about 0.6 pF
xcgr VGR VSS cap_cmim w=20u l=20u                            $ twin on the source stack's gate
.ends polarity
