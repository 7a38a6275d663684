.subckt protection IOUT VDDH CORE_OUT CORE_DUMP VBN IBG VDD VDDF VSS VGO VGH

* OUTPUT STACK
* Two hv devices share the electrode swing, so neither sees more than about 1.8 V and
* impact ionisation stays below 0.01 uA.
xsh IOUT VSH mid VSS sg13_hv_nmos w=160u l=1u ng=16         $ shield: 16 x 10 um fingers, like the cascode
* The polarity block gives the output cascode its gate VGO, which is VGH in sink polarity and
* VSS in source polarity. The dump cascode stays on VGH.
xcas mid VGO CORE_OUT VSS sg13_hv_nmos w=160u l=1u ng=16    $ cascode: moderate inversion at 255 uA, L=1u against DIBL

* DUMP STACK
* At code 0 a lone dump cascode would carry 3.1 V, above the kit's 3.0 V drain-source limit.
xdsh VDDH VSH dmid VSS sg13_hv_nmos w=160u l=1u ng=16       $ dump shield, twin of the output shield
xdump dmid VGH CORE_DUMP VSS sg13_hv_nmos w=160u l=1u ng=16 $ twin of the output cascode

* BLEEDERS
* Both cascodes always conduct, so neither core node climbs toward VGH at the ends of the code range.
xbo CORE_OUT VBN VSS VSS sg13_lv_nmos w=1u l=16u ng=1       $ 0.24 to 0.29 uA over the corners
xbd CORE_DUMP VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1      $ one unit, 4 uA

* CLAMPS
* Catch edges coupled from IOUT. Their reverse leakage comes from VDDF into the core nodes.
xko CORE_OUT VDDF dpantenna w=2u l=2u
xkd CORE_DUMP VDDF dpantenna w=2u l=2u

* CORE NODE CAPACITORS
* At code 0 the output core node is held only by the 0.25 uA bleeder. The rising switch gates
* couple about 0.23 V into it through their overlap before the switches conduct, which would
* reach 1.0 V at fast. 0.4 pF cuts that kick to about 70 mV and slows the falling step by 7 ns.
xcko CORE_OUT VSS cap_cmim w=16u l=16u                      $ about 0.4 pF
xckd CORE_DUMP VSS cap_cmim w=16u l=16u                     $ twin on the dump side, which the falling step kicks

* IBG CASCODES
* Gate on VDDF: holds the lv sink below 0.5 V and stops IBG whenever VDD is down. The filtered
* supply keeps VDD ripple off the sink drain, whose gate overlap would carry it onto VBN.
* The shield above it on VSH takes the rest of VDDH when VDD is down and the mirror gate
* rises to VDDH, so neither device sees more than about 2 V.
xibs VPM VSH ibm VSS sg13_hv_nmos w=10u l=1u ng=1           $ IBG shield, like the output shield
xib ibm VDDF IBG VSS sg13_hv_nmos w=10u l=1u ng=1

* VGH REPLICA
* The PMOS mirror is the only current definition. Both diodes below it take what arrives.
xpd VPM VPM VDDH VDDH sg13_hv_pmos w=40u l=1u ng=4            $ mirror diode, VSG 0.67 to 0.88 V
xpm pc VPM VDDH VDDH sg13_hv_pmos w=40u l=1u ng=4            $ mirror output, 16 uA
xpc VGH VPC pc VDDH sg13_hv_pmos w=40u l=1u ng=4             $ mirror cascode: splits VDDH with the output when IBG stops
xrep VGH VGH hr VSS sg13_hv_nmos w=10u l=1u ng=1            $ one cascode finger: the cascode's density at 256 uA
xhd hr hr VSS VSS sg13_lv_nmos w=4u l=4u ng=1               $ headroom: 0.49 to 0.54 V, sets CORE_OUT at full scale
xcgh VGH VSS cap_cmim w=36u l=36u                           $ about 2 pF
xrgh VGH VSS VSS rhigh w=0.5u l=34u b=9                     $ about 1 MOhm, pulls VGH to 0 V when IBG stops

* VSH AND VPC
* Both gates come from one rhigh string on VDDH, so they hold their share of VDDH with no
* current anywhere else and keep every hv gate within the kit's 3.0 V of its body when VDD
* is down. VSH at 0.75 VDDH leaves the output shield under 2 V at full scale with IOUT at
* 3.6 V. VPC sits at the lowest tap, 0.25 VDDH, because PC climbs to VPC plus the cascode's
* VSG whenever the mirror conducts, while VGH can still be near 0 V. With VDD up, a 10 ns
* VDDH edge does exactly that, and from the middle tap it put 2.90 V across xpc at slow.
* From the lowest tap xpc still keeps 0.5 V of drain-source voltage at VDDH 3.0 V.
xrs1 VDDH VSH VSS rhigh w=0.5u l=30u b=9                    $ four equal units of about 0.9 MOhm, 1 uA at 3.6 V
xrs2 VSH VMID VSS rhigh w=0.5u l=30u b=9
xrs3 VMID VPC VSS rhigh w=0.5u l=30u b=9
xrs4 VPC VSS VSS rhigh w=0.5u l=30u b=9

* DIVIDER CAPACITORS
* One MIM across each unit makes the string a compensated divider, so VSH and VPC follow a
* 10 ns VDDH edge with VDD down. Each MIM is the one below it plus four times the charge that
* its lower node's loads draw per volt of the edge, measured on the extracted block with the
* taps held at their shares of VDDH. The top plate is the upper node. Since the xpc gate moved
* from VMID to VPC, moving its 16 fF correction from xcs2 to xcs3 shifts the tap errors of an
* edge by about 10 mV and leaves the VSH lead that sets the edge rating, so the sizes stand.
xcs1 VDDH VSH cap_cmim w=32u l=46.975u                      $ xcs2 plus 1.24 pF for the three shield gates, rhigh ends and wiring on VSH
xcs2 VSH VMID cap_cmim w=28u l=24.145u                       $ xcs3 less 16 fF, sized while the xpc gate sat on VMID
xcs3 VMID VPC cap_cmim w=28u l=24.525u                       $ xcs4 plus 35 fF for the rhigh ends and wiring on VPC
xcs4 VPC VSS cap_cmim w=28u l=23.7u                         $ 1.0 pF, the base of the string
.ends protection
