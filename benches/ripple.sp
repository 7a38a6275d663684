sustain-sink output current under 50 mV, 1 MHz ripple on VDD
.param vdd=1.2
.param vddh=3.3
.param ripple=50m
.param tclk=500n
.include ../spice/dac_core.spice
.include $ROOT/benches/include/logic_io.spice
.include include/dynamic_rig.spice
.include include/save_nodes.spice

* CODES
* Code 128 from the edge at 1.75 us, code 255 from the edge at 11.75 us. Each window below
* holds five whole ripple periods and starts once VDDF and the code have settled.
vcode7 code7_source 0 pwl(0 0 1.5u 0 1.501u {vdd})
rcode7 code7_source code7 1k
ccode7 code7 0 5f
vcode6 code6_source 0 pwl(0 0 11.5u 0 11.501u {vdd})
rcode6 code6_source code6 1k
ccode6 code6 0 5f
vcode5 code5_source 0 pwl(0 0 11.5u 0 11.501u {vdd})
rcode5 code5_source code5 1k
ccode5 code5 0 5f
vcode4 code4_source 0 pwl(0 0 11.5u 0 11.501u {vdd})
rcode4 code4_source code4 1k
ccode4 code4 0 5f
vcode3 code3_source 0 pwl(0 0 11.5u 0 11.501u {vdd})
rcode3 code3_source code3 1k
ccode3 code3 0 5f
vcode2 code2_source 0 pwl(0 0 11.5u 0 11.501u {vdd})
rcode2 code2_source code2 1k
ccode2 code2 0 5f
vcode1 code1_source 0 pwl(0 0 11.5u 0 11.501u {vdd})
rcode1 code1_source code1 1k
ccode1 code1 0 5f
vcode0 code0_source 0 pwl(0 0 11.5u 0 11.501u {vdd})
rcode0 code0_source code0 1k
ccode0 code0 0 5f

.option klu
* A 10 ns step cap gives the same ripple figures as 1 ns, within 3e-5 LSB, in a quarter of the time.
.tran 1n 21.1u 0 10n
.meas tran iout_min_v min v(iout) from=1.75u to=21u

.control
set wr_singlescale
set wr_vecnames

* XSPICE devices make ngspice drop trtol to 1 unless xtrtol is set. 70 times the reltol of 1e-4
* restores ngspice's default truncation tolerance, as in the ramp bench.
set xtrtol=70

* The tran card runs once here. Quit ends the batch run before ngspice would start it again,
* which a co-simulation cannot survive.
run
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
wrdata ripple.dat iout_ua iout vddh vdd vddf core_out core_dump mid dmid vgh vsh vpm vpc pc ibm ibg hr vbn vbc vgo vgr source_mir source_smid source_dmid source_omid source_shield_gate source_cascode_gate pol_n pol_b
quit
.endc
.end
