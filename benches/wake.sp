sustain-sink standby entry, exit and wake to full scale
.param vdd=1.2
.param vddh=3.6
.param ripple=0
.param tclk=500n
.include ../spice/dac_core.spice
.include $ROOT/benches/include/logic_io.spice
.include include/dynamic_rig.spice
.include include/save_nodes.spice

* STANDBY PULSES
* STBY rises at 2.0 us and 18.5 us and falls at 10.0 us and 26.0 us, each 250 ns before a clock
* edge. The logic raises the DAC's STBY at 2.75 us and 19.25 us and drops it at 10.25 us with
* code 0 and at 26.25 us with code 255 loaded at the same edge.
.param stby_on=2u
.param stby_off=10u
.param stby_on2=18.5u
.param stby_off2=26u

* CODE
* Code 255 waits from 26.0 us, so the edge that ends the second standby loads it.
vcode7 code7_source 0 pwl(0 0 26u 0 26.001u {vdd})
rcode7 code7_source code7 1k
ccode7 code7 0 5f
rcode6 code7_source code6 1k
ccode6 code6 0 5f
rcode5 code7_source code5 1k
ccode5 code5 0 5f
rcode4 code7_source code4 1k
ccode4 code4 0 5f
rcode3 code7_source code3 1k
ccode3 code3 0 5f
rcode2 code7_source code2 1k
ccode2 code2 0 5f
rcode1 code7_source code1 1k
ccode1 code1 0 5f
rcode0 code7_source code0 1k
ccode0 code0 0 5f

.option klu
.tran 1n 31.25u 0 10n

.control
set wr_singlescale
set wr_vecnames
set xtrtol=70

* The tran card runs once here. Quit ends the batch run before ngspice would start it again,
* which a co-simulation cannot survive.
run

* ENTRY AND EXIT CHARGE
* Each transition counts the charge through the electrode from the edge that starts it to the
* end of its window, beyond the current that the new state settles to.
meas tran entry_charge integ i(vsense) from=2.25u to=10u
meas tran entry_base avg i(vsense) from=9.5u to=10u
meas tran exit_charge integ i(vsense) from=10.25u to=18.5u
meas tran exit_base avg i(vsense) from=18u to=18.5u
meas tran standby_iout avg i(vsense) from=9.5u to=10u
meas tran awake_iout avg i(vsense) from=18u to=18.5u
meas tran vgh_standby max v(xdut.vgh) from=9.5u to=10u
meas tran vbn_peak max v(xdut.vbn) from=26.25u to=31.25u
meas tran vbn_final avg v(xdut.vbn) from=31u to=31.25u
let entry_pc = abs(entry_charge - entry_base*7.75e-6)*1e12
let exit_pc = abs(exit_charge - exit_base*8.25e-6)*1e12
let standby_ua = standby_iout*1e6
let awake_ua = awake_iout*1e6
let vgh_v = vgh_standby
let vbn_over_mv = (vbn_peak - vbn_final)*1e3
echo "entry_pc = $&entry_pc"
echo "exit_pc = $&exit_pc"
echo "standby_iout_ua = $&standby_ua"
echo "awake_iout_ua = $&awake_ua"
echo "standby_vgh_v = $&vgh_v"
echo "wake_vbn_overshoot_mv = $&vbn_over_mv"

let iout_ua = i(vsense)*1e6
let iout = v(iout)
let vddh = v(vddh)
let vdd = v(vdd)
let vddf = v(xdut.vddf)
let core_out = v(xdut.core_out)
let core_dump = v(xdut.core_dump)
let mid = v(xdut.xprot.mid)
let dmid = v(xdut.xprot.dmid)
let vgh = v(xdut.vgh)
let vsh = v(xdut.xprot.vsh)
let vpm = v(xdut.xprot.vpm)
let vpc = v(xdut.xprot.vpc)
let pc = v(xdut.xprot.pc)
let ibm = v(xdut.xprot.ibm)
let ibg = v(xdut.ibg)
let hr = v(xdut.xprot.hr)
let vbn = v(xdut.vbn)
let vbc = v(xdut.vbc)
let vgo = v(xdut.vgo)
let vgr = v(xdut.vgr)
let source_mir = v(xdut.xsrc.mir)
let source_smid = v(xdut.xsrc.smid)
let source_dmid = v(xdut.xsrc.dmid)
let source_omid = v(xdut.xsrc.omid)
let source_shield_gate = v(xdut.xsrc.shield_gate)
let source_cascode_gate = v(xdut.xsrc.cascode_gate)
let pol_n = v(xdut.xpol.pol_n)
let pol_b = v(xdut.xpol.pol_b)
wrdata wake.dat iout_ua iout vddh vdd vddf core_out core_dump mid dmid vgh vsh vpm vpc pc ibm ibg hr vbn vbc vgo vgr source_mir source_smid source_dmid source_omid source_shield_gate source_cascode_gate pol_n pol_b
quit
.endc
.end
