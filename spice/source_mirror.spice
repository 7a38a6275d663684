.subckt source_mirror IOUT CORE_OUT VGR VSH VMID VDDH VSS

* SOURCE STACK
* Twin of the output stack in protection, with its drain at MIR. VGR sits at VSS in sink
* polarity, so the stack is off and the mirror copies only its leakage into IOUT.
xssh MIR shield_gate smid VSS sg13_hv_nmos w=160u l=1u ng=16         $ shield, twin of xsh
xscas smid VGR CORE_OUT VSS sg13_hv_nmos w=160u l=1u ng=16   $ cascode, twin of xcas

* MIRROR
* Both cascodes sit on VMID, and the mirror gates come from the diode cascode's drain, so the
* two mirror devices see the same VSD at every code (review case P1). The kit gives each hv
* PMOS an absolute 3 nm sigma on L besides its area terms, which sets the length.
xmd dmid MIR VDDH VDDH sg13_hv_pmos w=220u l=2u ng=22        $ diode: L=2u for the 3 nm L sigma, W/L 110 for gm/ID near 5
xcd MIR cascode_gate dmid VDDH sg13_hv_pmos w=220u l=1u ng=22        $ diode cascode: wide, so its VSG leaves the diode VSD at slow
xmo omid MIR VDDH VDDH sg13_hv_pmos w=220u l=2u ng=22        $ output, twin of the diode
xco IOUT cascode_gate omid VDDH sg13_hv_pmos w=220u l=1u ng=22       $ output cascode, twin of the diode cascode

* GATE ISOLATION
* The gates of the source stack's shield and of the mirror cascodes take VSH and VMID through
* a rhigh unit each. Their gate capacitance couples to VDDH and to MIR, and on the divider taps
* it would pull VSH and VMID off their shares during a VDDH edge. Behind the resistors the
* gates follow their own sources and leave the taps to the compensated divider.
xrsg VSH shield_gate VSS rhigh w=0.5u l=30u b=9                 $ about 0.9 MOhm, no DC current
xrcg VMID cascode_gate VSS rhigh w=0.5u l=30u b=9               $ about 0.9 MOhm, no DC current
xccg cascode_gate VSS cap_cmim w=40u l=40u                      $ test
xcsg shield_gate VSS cap_cmim w=20u l=20u                       $ test
.ends source_mirror
