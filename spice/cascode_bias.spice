.subckt cascode_bias IREF VBN VBC IBG VDDF VDD VSS STBY

* REFERENCE STACK
* IREF drops 0.2 V across a kit resistor before it reaches the diode-connected cascode replica.
* That puts VBC one IR drop above VBN, the source drain voltage the units need at every corner,
* and keeps every VDD-fed current out of both bias lines. The replica's drain is VBN, so at fast
* and 85 C it runs in triode and gives its units less drain voltage than the cells get. Its gate
* therefore sits a little above VBC, which centres the full-scale current over the corners.
xrt IREF tap VSS rppd w=1u l=5u b=0                 $ about 1.3 kOhm, lifts the replica gate 21 mV above VBC
xrv tap VBN VSS rppd w=1u l=48u b=0                 $ about 12.5 kOhm, 0.2 V at 16 uA
xrc VBN IREF x VSS sg13_lv_nmos w=16u l=1u ng=2     $ replica of the unary cascode
xr1 x VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1      $ unit replica
xr2 x VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1      $ unit replica
xr3 x VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1      $ unit replica
xr4 x VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1      $ unit replica
xcvbn VBN VSS cap_cmim w=40u l=40u                  $ about 2.4 pF, holds VBN against switch kicks
xcvbc tap VSS cap_cmim w=20u l=20u                  $ about 0.6 pF
xrb tap VBC VSS rppd w=1u l=2u b=0                  $ about 0.5 kOhm, keeps the pad's noise off the cascode gates

* STANDBY SWITCHES
* Gated straight from STBY, which the logic holds at VSS in operation, so no VDD ripple reaches
* their overlap with the bias lines. Each is a stack of two, whose middle node rises a little
* and turns the upper device further off. A single 2 um switch leaked 14 nA at fast and 85 C,
* which took 0.2 uA off the full-scale current.
xsn VBN STBY standby_vbn VSS sg13_lv_nmos w=2u l=1u ng=1  $ with xsn2 takes IREF to VSS with VBN near 40 mV
xsn2 standby_vbn STBY VSS VSS sg13_lv_nmos w=2u l=1u ng=1
xsc VBC STBY standby_vbc VSS sg13_lv_nmos w=0.15u l=1u ng=1 $ VBC carries no DC current, so minimum width
xsc2 standby_vbc STBY VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1

* IBG SINK
* Four units to the protection block. The hv cascode there holds this drain at 0.5 V or less.
xg1 IBG VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xg2 IBG VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xg3 IBG VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xg4 IBG VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1

* VDDF FILTER
* 40 kOhm and 60 pF put the pole near 65 kHz, fifteen times below the 1 MHz ripple.
xrf VDD VDDF VSS rhigh w=1u l=28u b=0                $ 1360 Ohm/sq, about 40 kOhm
* The kit allows at most 5625 um2 in one MIM (MIM.g), so the 60 pF is eight MIMs of 5000 um2 in parallel.
xcf1 VDDF VSS cap_cmim w=70.71u l=70.71u            $ about 7.5 pF
xcf2 VDDF VSS cap_cmim w=70.71u l=70.71u            $ about 7.5 pF
xcf3 VDDF VSS cap_cmim w=70.71u l=70.71u            $ about 7.5 pF
xcf4 VDDF VSS cap_cmim w=70.71u l=70.71u            $ about 7.5 pF
xcf5 VDDF VSS cap_cmim w=70.71u l=70.71u            $ about 7.5 pF
xcf6 VDDF VSS cap_cmim w=70.71u l=70.71u            $ about 7.5 pF
xcf7 VDDF VSS cap_cmim w=70.71u l=70.71u            $ about 7.5 pF
xcf8 VDDF VSS cap_cmim w=70.71u l=70.71u            $ about 7.5 pF
.ends cascode_bias
