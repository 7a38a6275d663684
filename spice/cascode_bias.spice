.subckt cascode_bias IREF VBN VBC IBG VDDF VDD VSS STBY

* REFERENCE STACK
* IREF drops 0.2 V across a kit resistor before it reaches the diode-connected cascode replica.
* That puts VBC one IR drop above VBN, the source drain voltage the units need at every corner,
* and keeps every VDD-fed current out of both bias lines. The replica's drain is VBN, so at fast
* and 85 C it runs in triode and gives its units less drain voltage than the cells get. Its gate
* therefore sits a little above VBC, which centres the full-scale current over the corners.
* The replica's drain reaches VBN through xhold, which opens only while the wake boost runs.
xrt IREF tap VSS rppd w=1u l=5u b=0                 $ about 1.3 kOhm, lifts the replica gate 21 mV above VBC
xrv tap replica VSS rppd w=1u l=48u b=0             $ about 12.5 kOhm, 0.2 V at 16 uA
xrc replica IREF x VSS sg13_lv_nmos w=16u l=1u ng=2 $ replica of the unary cascode
xr1 x VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1      $ unit replica
xr2 x VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1      $ unit replica
xr3 x VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1      $ unit replica
xr4 x VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1      $ unit replica
xcvbn VBN VSS cap_cmim w=40u l=40u                  $ about 2.4 pF, holds VBN against switch kicks
xrb tap VBC VSS rppd w=1u l=2u b=0                  $ about 0.5 kOhm, keeps the pad's noise off the cascode gates
* The VBC capacitor sits behind xrb, so the replica's drain drags less charge while it settles.
xcvbc VBC VSS cap_cmim w=20u l=20u                  $ about 0.6 pF
xhold replica hold VBN VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ 0.2 to 1.2 kOhm, small beside the replica's 6 kOhm

* WAKE BOOST
* While the boost runs, the replica's drain sits above VBN by the gate voltage of xsense, which
* carries IREF less the replica current into VBN. xboost copies that current seven times from
* VDD, so VBN charges eight times faster and settles with an eighth of the replica's time
* constant, and the boost fades to nothing as the replica current reaches IREF.
xsense replica replica VBN VSS sg13_lv_nmos w=4u l=0.5u ng=1  $ diode, 0.33 to 0.48 V at 16 uA
xboost boost drive VBN VSS sg13_lv_nmos w=28u l=0.5u ng=4     $ seven times xsense
* Outside the wake the gates of xboost and xcopy sit at VSS, not on VBN. At VGS = 0 and fast,
* 85 C, the channel of xboost still conducts, and it carried the VDD ripple that the drawn xfeed
* couples onto its drain into VBN, 0.023 to 0.028 LSB in the array.
xpass drive wake replica VSS sg13_lv_nmos w=1u l=0.13u ng=1      $ with xpassp passes the sense diode's gate at every level
xpassp drive hold replica VDDF sg13_lv_pmos w=1u l=0.13u ng=1   $ in the VDDF well beside xholdp
xdrop drive hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* An NMOS feeds the boost so that no n-well on VDD faces its drain. A PMOS here leaked 25 nA
* into VBN at fast and carried 0.2 LSB of VDD ripple.
xfeed VDD wake boost VSS sg13_lv_nmos w=40u l=0.13u ng=4      $ 112 uA at slow with the boost drain at 0.53 V, 0.15 V above VBN
* Damping: without it the replica's drain, loaded by the stack's 1 pF, lags VBN and the boost
* overshoots VBN by 4 to 6 mV.
xdamp replica VBN VSS rhigh w=0.5u l=36.76u b=0     $ about 100 kOhm, with the stack's 1 pF a 100 ns relaxation

* BOOST END
* A quarter-size copy of the sense current, mirrored four times, against the current of a
* long device on VBN. Once the copy falls below it (25 to 60 nA at the final VBN), done rises
* and clears the latch, and xhold closes the replica diode again.
xcopy copy drive VBN VSS sg13_lv_nmos w=1u l=0.5u ng=1        $ a quarter of xsense, little overlap on the bias lines
xcopyon mirror wake copy VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ cuts the VDD mirror off the bias lines outside the wake
xmirror mirror mirror VDD VDD sg13_lv_pmos w=1u l=1u ng=1
xmirrorout detect mirror VDD VDD sg13_lv_pmos w=4u l=1u ng=1  $ four times, undoes the quarter copy
xfloor detect VBN VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1     $ ends the boost at 0.2 to 0.4 % of IREF
xpreset detect active VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ holds detect high in standby

* WAKE LATCH
* armed is set by STBY and cleared by done. wake is armed and not STBY.
xactn active STBY VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xactp active STBY VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xdonen done detect VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xdonep done detect VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xarmn1 armed done VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xarmn2 armed disarmed VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xarmp1 armed_stack done VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xarmp2 armed disarmed armed_stack VDD sg13_lv_pmos w=1u l=0.13u ng=1
xdisn1 disarmed STBY VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xdisn2 disarmed armed VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xdisp1 disarmed_stack STBY VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xdisp2 disarmed armed disarmed_stack VDD sg13_lv_pmos w=1u l=0.13u ng=1
xwaken1 wake disarmed VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xwaken2 wake STBY VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xwakep1 wake_stack disarmed VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xwakep2 wake STBY wake_stack VDD sg13_lv_pmos w=1u l=0.13u ng=1
* The xhold gate rides on VDDF, ten times quieter than VDD at 1 MHz, since its channel
* faces VBN whenever the boost is off.
xholdn hold wake VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xholdp hold wake VDDF VDDF sg13_lv_pmos w=1u l=0.13u ng=1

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
