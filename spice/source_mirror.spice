.subckt source_mirror IOUT CORE_OUT VGR VDDH VSS

* SOURCE STACK
* Twin of the output stack in protection, with its drain at MIR. VGR sits at VSS in sink
* polarity, so the stack is off and the mirror copies only its leakage into IOUT.
xssh MIR shield_gate smid VSS sg13_hv_nmos w=160u l=1u ng=16 $ shield, twin of xsh
xscas smid VGR CORE_OUT VSS sg13_hv_nmos w=160u l=1u ng=16   $ cascode, twin of xcas

* MIRROR
* Both cascodes share one gate, and the mirror gates come from the diode cascode's drain, so the
* two mirror devices see the same VSD at every code (review case P1). The kit gives each hv
* PMOS an absolute 3 nm sigma on L besides its area terms, which sets the length.
xmd dmid MIR VDDH VDDH sg13_hv_pmos w=242u l=2.2u ng=22      $ diode: L=2.2u for the 3 nm L sigma, which sets most of the 0.25 % budget
xcd MIR cascode_gate dmid VDDH sg13_hv_pmos w=220u l=1u ng=22 $ diode cascode: wide, so its VSG leaves the diode VSD at slow
xmo omid MIR VDDH VDDH sg13_hv_pmos w=242u l=2.2u ng=22      $ output, twin of the diode
xco IOUT cascode_gate omid VDDH sg13_hv_pmos w=220u l=1u ng=22 $ output cascode, twin of the diode cascode

* GATE DIVIDER
* The shield and the two mirror cascodes take their gates from a rhigh string of their own on
* VDDH, at 5/8 and 1/2 of VDDH. On the protection block's VSH and VMID taps their gate
* capacitance, some 2 pF that moves with VDDH, pulled VSH to 0.78 of VDDH after a 1 us ramp.
* A MIM across each unit makes the string a compensated divider that carries those gates
* through a VDDH edge.
xrg1 VDDH g1 VSS rhigh w=0.5u l=30u b=9                         $ eight units of about 0.9 MOhm, 0.5 uA at 3.6 V
xrg2 g1 g2 VSS rhigh w=0.5u l=30u b=9
xrg3 g2 shield_gate VSS rhigh w=0.5u l=30u b=9
xrg4 shield_gate cascode_gate VSS rhigh w=0.5u l=30u b=9
xrg5 cascode_gate g5 VSS rhigh w=0.5u l=30u b=9
xrg6 g5 g6 VSS rhigh w=0.5u l=30u b=9
xrg7 g6 g7 VSS rhigh w=0.5u l=30u b=9
xrg8 g7 VSS VSS rhigh w=0.5u l=30u b=9
xcg1 VDDH shield_gate cap_cmim w=40u l=40u                      $ across the three top units
xcg2 shield_gate cascode_gate cap_cmim w=71u l=71u              $ across one unit, three times xcg1 plus the shield gate load
xcg3 cascode_gate VSS cap_cmim w=50u l=50u                      $ across the four bottom units, three quarters of xcg1 plus the cascode gates
.ends source_mirror
