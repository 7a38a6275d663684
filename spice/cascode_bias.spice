.subckt cascode_bias IREF VBN VBC IBG VDDF VDD VSS

* REFERENCE STACK
* IREF drops 0.16 V across a kit resistor before it reaches the diode-connected cascode replica.
* That puts VBC one IR drop above VBN, the source drain voltage the units need at every corner,
* and keeps every VDD-fed current out of both bias lines.
xrv IREF VBN VSS rppd w=1u l=37u b=0                $ about 10 kOhm, 0.16 V at 16 uA
xrc VBN IREF x VSS sg13_lv_nmos w=16u l=1u ng=2     $ replica of the unary cascode, gate on VBC
xr1 x VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1      $ unit replica
xr2 x VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1      $ unit replica
xr3 x VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1      $ unit replica
xr4 x VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1      $ unit replica
cx x VSS 20f
xcvbn VBN VSS cap_cmim w=40u l=40u                  $ about 2.4 pF, holds VBN against switch kicks
xcvbc IREF VSS cap_cmim w=20u l=20u                 $ about 0.6 pF
xrb IREF VBC VSS rppd w=1u l=2u b=0                 $ about 0.5 kOhm, keeps the pad's noise off the cascode gates

* IBG SINK
* Four units to the protection block. The hv cascode there holds this drain at 0.5 V or less.
xg1 IBG VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xg2 IBG VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xg3 IBG VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xg4 IBG VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1
cibg IBG VSS 30f

* VDDF FILTER
* 40 kOhm and 20 pF put the pole near 200 kHz, five times below the 1 MHz ripple.
xrf VDD VDDF VSS rhigh w=1u l=28u b=0                $ 1360 Ohm/sq, about 40 kOhm
xcf VDDF VSS cap_cmim w=115u l=115u                  $ about 20 pF
.ends cascode_bias
