sustain-sink charge-balanced biphasic pulse at full scale
.param vdd=1.2
.param vddh=3.3
.param ripple=0
.param tclk=500n
.include ../spice/dac_core.spice
.include $ROOT/benches/include/logic_io.spice
.include include/dynamic_rig.spice
.include include/save_nodes.spice

* ELECTRODE RETURN
* The electrode returns to VCM = (VDDH + 0.2 V)/2, the middle of the two compliance ranges.
.param vcm_return=1

* PULSE
* Code 255 loads at the edge at 1.75 us and code 0 at 11.75 us, a 10 us sink phase. POL rises
* with that code 0, so the logic changes polarity inside the gap. Code 255 loads again at
* 13.75 us and code 0 at 23.75 us, a 10 us source phase after a 2 us gap. POL falls at 24.5 us
* while the code stays 0.
.param pol_on=11.5u
.param pol_off=24.5u
vcode7 code7_source 0 pwl(0 0 1.5u 0 1.501u {vdd} 11.5u {vdd} 11.501u 0 13.5u 0 13.501u {vdd} 23.5u {vdd} 23.501u 0)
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

* KLU solves the same steps as Sparse 1.3 with a sixth of its factor time.
.option klu
.tran 0.2n 26.5u 0 1n

.control
set wr_singlescale
set wr_vecnames

* The tran card runs once here. Quit ends the batch run before ngspice would start it again,
* which a co-simulation cannot survive.
run

* CHARGE
* The residual charge is the net charge through the electrode from before the sink phase to
* 2.75 us after the source phase, when both steps and the polarity return have settled. Each
* polarity change counts the charge in 500 ns from its edge beyond the settled code-0 current.
meas tran residual_charge integ i(vsense) from=1.5u to=26.5u
meas tran pol_charge_in integ i(vsense) from=12.25u to=12.75u
meas tran pol_zero_in avg i(vsense) from=13.0u to=13.5u
meas tran pol_charge_out integ i(vsense) from=25.25u to=25.75u
meas tran pol_zero_out avg i(vsense) from=26.0u to=26.5u
meas tran sink_phase_charge integ i(vsense) from=1.75u to=11.75u
meas tran source_phase_charge integ i(vsense) from=13.75u to=23.75u
meas tran iout_min_v min v(iout) from=1.5u to=26.5u
meas tran iout_max_v max v(iout) from=1.5u to=26.5u
meas tran source_core_peak_v max v(xdut.core_out) from=13.7u to=14.25u
let phase_pc = sink_phase_charge*1e12
let residual_pc = residual_charge*1e12
let residual_percent = 100*abs(residual_charge)/sink_phase_charge
let pol_in_pc = abs(pol_charge_in - pol_zero_in*500e-9)*1e12
let pol_out_pc = abs(pol_charge_out - pol_zero_out*500e-9)*1e12
let pol_change_pc = pol_in_pc*(pol_in_pc ge pol_out_pc) + pol_out_pc*(pol_out_pc gt pol_in_pc)
let source_pc = -source_phase_charge*1e12
echo "phase_charge_pc = $&phase_pc"
echo "source_phase_charge_pc = $&source_pc"
echo "residual_charge_pc = $&residual_pc"
echo "residual_percent = $&residual_percent"
echo "pol_change_pc = $&pol_change_pc"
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
wrdata biphasic.dat iout_ua iout vddh vdd vddf core_out core_dump mid dmid vgh vsh vpm vpc pc ibm ibg hr vbn vbc vgo vgr source_mir source_smid source_dmid source_omid source_shield_gate source_cascode_gate pol_n pol_b
quit
.endc
.end
