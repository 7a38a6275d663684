.subckt switch_driver D SWO SWD VDDF VSS

* INPUT INVERTER
XINV_N DN D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ DN falling starts every SWO rise, two small gates of load
XINV_P DN D VDDF VDDF sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS width for similar DN edges

* SWO GATE, NAND OF DN AND SWD
XSWO_PIN SWO DN VDDF VDDF sg13_lv_pmos w=0.3u l=0.13u ng=1 $ slow rise against the stack puts the crossing near 0.86 V
XSWO_PHOLD SWO SWD VDDF VDDF sg13_lv_pmos w=0.3u l=0.13u ng=1 $ only holds the level, so kept small
XSWO_NTOP SWO SWD SWO_STACK VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ gated by SWD so SWO falls after SWD rises, placed at the output so DN edges share no charge onto SWO
XSWO_NBOT SWO_STACK DN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ same width as the top device, the stack strength sets the crossing

* SWD GATE, NAND OF D AND SWO
XSWD_PIN SWD D VDDF VDDF sg13_lv_pmos w=0.3u l=0.13u ng=1 $ matches XSWO_PIN for equal crossings on both edges
XSWD_PHOLD SWD SWO VDDF VDDF sg13_lv_pmos w=0.3u l=0.13u ng=1 $ holds SWD high while D and DN are both high, so kept small
XSWD_NTOP SWD SWO SWD_STACK VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ matches XSWO_NTOP
XSWD_NBOT SWD_STACK D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ matches XSWO_NBOT

.ends switch_driver
