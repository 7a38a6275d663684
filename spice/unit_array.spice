* UNARY CELL
* Four 4 uA unit sources, one per array quadrant, joined below a shared cascode.
.subckt unary_cell OUT DUMP VBN VBC SWO SWD VSS
xs1 a VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1   $ unit: gm/ID about 10 at 4 uA, 80 um2 for 0.44 % sigma(I)/I
xs2 a VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1   $ unit, second quadrant
xs3 a VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1   $ unit, third quadrant
xs4 a VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1   $ unit, fourth quadrant
xc b VBC a VSS sg13_lv_nmos w=16u l=1u ng=2      $ cascode: weak inversion, VGS about 0.26 V at 16 uA, L=1u for gain
xo OUT SWO b VSS sg13_lv_nmos w=4u l=0.13u ng=1  $ switch: 16 mV drop at 16 uA at typical, 73 mV at slow and 1.08 V
xd DUMP SWD b VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ switch to the dump path
.ends unary_cell

* ARRAY
.subckt unit_array CORE_OUT CORE_DUMP VBN VBC
+ SWO18 SWO17 SWO16 SWO15 SWO14 SWO13 SWO12 SWO11 SWO10 SWO9 SWO8 SWO7 SWO6 SWO5 SWO4 SWO3 SWO2 SWO1 SWO0
+ SWD18 SWD17 SWD16 SWD15 SWD14 SWD13 SWD12 SWD11 SWD10 SWD9 SWD8 SWD7 SWD6 SWD5 SWD4 SWD3 SWD2 SWD1 SWD0
+ VSS

* unary cells, 16 uA each
xu18 CORE_OUT CORE_DUMP VBN VBC SWO18 SWD18 VSS unary_cell
xu17 CORE_OUT CORE_DUMP VBN VBC SWO17 SWD17 VSS unary_cell
xu16 CORE_OUT CORE_DUMP VBN VBC SWO16 SWD16 VSS unary_cell
xu15 CORE_OUT CORE_DUMP VBN VBC SWO15 SWD15 VSS unary_cell
xu14 CORE_OUT CORE_DUMP VBN VBC SWO14 SWD14 VSS unary_cell
xu13 CORE_OUT CORE_DUMP VBN VBC SWO13 SWD13 VSS unary_cell
xu12 CORE_OUT CORE_DUMP VBN VBC SWO12 SWD12 VSS unary_cell
xu11 CORE_OUT CORE_DUMP VBN VBC SWO11 SWD11 VSS unary_cell
xu10 CORE_OUT CORE_DUMP VBN VBC SWO10 SWD10 VSS unary_cell
xu9 CORE_OUT CORE_DUMP VBN VBC SWO9 SWD9 VSS unary_cell
xu8 CORE_OUT CORE_DUMP VBN VBC SWO8 SWD8 VSS unary_cell
xu7 CORE_OUT CORE_DUMP VBN VBC SWO7 SWD7 VSS unary_cell
xu6 CORE_OUT CORE_DUMP VBN VBC SWO6 SWD6 VSS unary_cell
xu5 CORE_OUT CORE_DUMP VBN VBC SWO5 SWD5 VSS unary_cell
xu4 CORE_OUT CORE_DUMP VBN VBC SWO4 SWD4 VSS unary_cell

* binary 8 uA, two units
xb8s1 a8 VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xb8s2 a8 VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xb8c b8 VBC a8 VSS sg13_lv_nmos w=8u l=1u ng=1             $ half the unary cascode, same density
xb8o CORE_OUT SWO3 b8 VSS sg13_lv_nmos w=2u l=0.13u ng=1     $ switch at the unary current density
xb8d CORE_DUMP SWD3 b8 VSS sg13_lv_nmos w=2u l=0.13u ng=1

* binary 4 uA, one unit
xb4s1 a4 VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xb4c b4 VBC a4 VSS sg13_lv_nmos w=4u l=1u ng=1             $ quarter cascode, same density
xb4o CORE_OUT SWO2 b4 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xb4d CORE_DUMP SWD2 b4 VSS sg13_lv_nmos w=1u l=0.13u ng=1

* binary 2 uA, two units in series
* A series pair acts as one unit of twice the length, so the unit W and L stay as drawn.
xb2s1 a2 VBN m2 VSS sg13_lv_nmos w=8u l=10u ng=1
xb2s2 m2 VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xb2c b2 VBC a2 VSS sg13_lv_nmos w=2u l=1u ng=1             $ same density as the unary cascode
xb2o CORE_OUT SWO1 b2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xb2d CORE_DUMP SWD1 b2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* binary 1 uA, four units in series
xb1s1 a1 VBN m11 VSS sg13_lv_nmos w=8u l=10u ng=1
xb1s2 m11 VBN m12 VSS sg13_lv_nmos w=8u l=10u ng=1
xb1s3 m12 VBN m13 VSS sg13_lv_nmos w=8u l=10u ng=1
xb1s4 m13 VBN VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xb1c b1 VBC a1 VSS sg13_lv_nmos w=1u l=1u ng=1             $ same density as the unary cascode
xb1o CORE_OUT SWO0 b1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xb1d CORE_DUMP SWD0 b1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* dummies, the ring of 40 around the array and the three spare slots beside the 4 uA unit
xdm1 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm2 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm3 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm4 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm5 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm6 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm7 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm8 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm9 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm10 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm11 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm12 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm13 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm14 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm15 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm16 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm17 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm18 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm19 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm20 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm21 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm22 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm23 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm24 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm25 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm26 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm27 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm28 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm29 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm30 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm31 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm32 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm33 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm34 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm35 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm36 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm37 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm38 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm39 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm40 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm41 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm42 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1
xdm43 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ng=1

.ends unit_array
