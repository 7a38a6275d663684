sustain-sink code ramp at 2 MS/s with the logic in the loop
.param vdd=1.2
.param vddh=3.3
.param ripple=0
.param tclk=500n
.param t0=2.25u
.param fine_steps=0
.include ../spice/dac_core.spice
.include $ROOT/benches/include/logic_io.spice
.include include/dynamic_rig.spice
.include include/save_nodes.spice

* CODE COUNTER
* Bit k toggles every 2^k periods, half a period before the edge that loads it,
* so the edge at t0 loads code 0 and each later edge the next code.
vcode7 code7_source 0 pulse(0 {vdd} {t0-tclk/2+128*tclk} 1n 1n {128*tclk-1n} {256*tclk})
rcode7 code7_source code7 1k
ccode7 code7 0 5f
vcode6 code6_source 0 pulse(0 {vdd} {t0-tclk/2+64*tclk} 1n 1n {64*tclk-1n} {128*tclk})
rcode6 code6_source code6 1k
ccode6 code6 0 5f
vcode5 code5_source 0 pulse(0 {vdd} {t0-tclk/2+32*tclk} 1n 1n {32*tclk-1n} {64*tclk})
rcode5 code5_source code5 1k
ccode5 code5 0 5f
vcode4 code4_source 0 pulse(0 {vdd} {t0-tclk/2+16*tclk} 1n 1n {16*tclk-1n} {32*tclk})
rcode4 code4_source code4 1k
ccode4 code4 0 5f
vcode3 code3_source 0 pulse(0 {vdd} {t0-tclk/2+8*tclk} 1n 1n {8*tclk-1n} {16*tclk})
rcode3 code3_source code3 1k
ccode3 code3 0 5f
vcode2 code2_source 0 pulse(0 {vdd} {t0-tclk/2+4*tclk} 1n 1n {4*tclk-1n} {8*tclk})
rcode2 code2_source code2 1k
ccode2 code2 0 5f
vcode1 code1_source 0 pulse(0 {vdd} {t0-tclk/2+2*tclk} 1n 1n {2*tclk-1n} {4*tclk})
rcode1 code1_source code1 1k
ccode1 code1 0 5f
vcode0 code0_source 0 pulse(0 {vdd} {t0-tclk/2+1*tclk} 1n 1n {1*tclk-1n} {2*tclk})
rcode0 code0_source code0 1k
ccode0 code0 0 5f

* STEP CONTROL
* CI runs a 100 ns maximum step with the truncation tolerance set below. fine_steps=1
* brings back the first cut's 10 ns and trtol of 1 for make ramp-reference. KLU gives the
* same iterations and currents as the default solver here, with a sixth of its factor time.
.param max_step={fine_steps ? 10n : 100n}
.csparam fine_steps={fine_steps}
.option klu
.tran {max_step} 130.3u
.meas tran iout_min_v min v(iout) from=2.25u to=130.25u

.control
set wr_singlescale
set wr_vecnames

* XSPICE devices make ngspice drop trtol to 1 unless xtrtol is set, and the switch edges then
* take most of the run. 70 times the configuration's reltol of 1e-4 gives the truncation
* tolerance of ngspice's defaults (7 times 1e-3), while Newton keeps its tighter reltol.
if fine_steps > 0
  set xtrtol=1
else
  set xtrtol=70
end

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
wrdata ramp.dat iout_ua iout vddh vdd vddf core_out core_dump mid dmid vgh vsh vpm vpc pc ibm ibg hr vbn vbc vgo vgr source_mir source_smid source_dmid source_omid source_shield_gate source_cascode_gate pol_n pol_b
quit
.endc
.end
