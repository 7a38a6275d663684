sustain-sink core nodes over all 256 codes, as one transient code staircase
.param vdd=1.2
.param vddh=3.6
.include ../spice/dac_core.spice
.include include/static_rig.spice
.include include/code_staircase.spice

* ELECTRODE SIDE
* IOUT is held at VDDH, where the code-0 climb of CORE_OUT is largest.
* IOUT at VDDH in sink polarity, and at VCM = (VDDH + 0.2 V)/2 in source polarity.
vout out 0 {pol ? (vddh+0.2)/2 : vddh}
vsense out iout 0

* STAIRCASE
* code_staircase.spice holds the 19 control sources. Code k starts at k hold, and each control
* that changes there takes one edge through the rig's 1 kOhm.
.param steps=256
.csparam steps={steps}
* VDDF recovers from the drivers' switching charge with about 3 us at slow. With 10 us holds
* it sat up to 0.10 mV from the op loop there, and with 16 us holds 0.014 mV.
.param hold=16u
.csparam hold={hold}

* Edges of 1 ns stopped the agreement staircase at the dump clamp diode, and 0.2 ns edges did not.
.param edge=0.2n

.save i(vsense) v(iout) v(vddh) v(vdd) v(xdut.vddf) v(xdut.core_out) v(xdut.core_dump)
.save v(xdut.xprot.mid) v(xdut.xprot.dmid) v(xdut.vgh) v(xdut.xprot.vsh) v(xdut.xprot.vpm)
.save v(xdut.xprot.vpc) v(xdut.xprot.pc) v(xdut.xprot.ibm) v(xdut.ibg) v(xdut.xprot.hr)
.save v(xdut.vbn) v(xdut.vbc)
.save v(xdut.vgo) v(xdut.vgr) v(xdut.xsrc.mir) v(xdut.xsrc.smid) v(xdut.xsrc.dmid) v(xdut.xsrc.omid)
.save v(xdut.xsrc.shield_gate) v(xdut.xsrc.cascode_gate) v(xdut.xpol.pol_n) v(xdut.xpol.pol_b)

* The operating point at code 0 needs gmin stepping, so the plain Newton attempt is skipped.
.option noopiter

* Only the settled end of each step is used, as in the agreement staircase.
.option trtol=100
.tran {hold} {steps*hold} 0 2u

.control
set wr_singlescale
set wr_vecnames

run

* END OF THE RUN
* After "Timestep too small" ngspice carries on here with the transient cut short, so the
* planned stop and the last time point go to the log for the post script to compare.
let stop_s = steps*hold
let end_s = time[length(time) - 1]
echo "staircase_stop_s = $&stop_s"
echo "staircase_end_s = $&end_s"

* SAMPLES
* Each code ends on a breakpoint, and linearize on the hold puts a point there that is the
* solver's own. Only codes that end inside the run are sampled.
let complete = floor(end_s/hold*(1 + 1e-9))
let rows = complete*(complete lt steps) + steps*(complete ge steps)
set rows = "$&rows"
linearize i(vsense) v(iout) v(vddh) v(vdd) v(xdut.vddf) v(xdut.core_out) v(xdut.core_dump) v(xdut.xprot.mid) v(xdut.xprot.dmid) v(xdut.vgh) v(xdut.xprot.vsh) v(xdut.xprot.vpm) v(xdut.xprot.vpc) v(xdut.xprot.pc) v(xdut.xprot.ibm) v(xdut.ibg) v(xdut.xprot.hr) v(xdut.vbn) v(xdut.vbc) v(xdut.vgo) v(xdut.vgr) v(xdut.xsrc.mir) v(xdut.xsrc.smid) v(xdut.xsrc.dmid) v(xdut.xsrc.omid) v(xdut.xsrc.shield_gate) v(xdut.xsrc.cascode_gate) v(xdut.xpol.pol_n) v(xdut.xpol.pol_b)
let step = vector($rows)
let code = vector($rows)
let sample_s = time[1,$rows]
* The magnitude, so the linearity script reads a sourced staircase like a sunk one.
let iout_ua = abs(i(vsense)[1,$rows]*1e6)
let iout = v(iout)[1,$rows]
let vddh = v(vddh)[1,$rows]
let vdd = v(vdd)[1,$rows]
let vddf = v(xdut.vddf)[1,$rows]
let core_out = v(xdut.core_out)[1,$rows]
let core_dump = v(xdut.core_dump)[1,$rows]
let mid = v(xdut.xprot.mid)[1,$rows]
let dmid = v(xdut.xprot.dmid)[1,$rows]
let vgh = v(xdut.vgh)[1,$rows]
let vsh = v(xdut.xprot.vsh)[1,$rows]
let vpm = v(xdut.xprot.vpm)[1,$rows]
let vpc = v(xdut.xprot.vpc)[1,$rows]
let pc = v(xdut.xprot.pc)[1,$rows]
let ibm = v(xdut.xprot.ibm)[1,$rows]
let ibg = v(xdut.ibg)[1,$rows]
let hr = v(xdut.xprot.hr)[1,$rows]
let vbn = v(xdut.vbn)[1,$rows]
let vbc = v(xdut.vbc)[1,$rows]
let vgo = v(xdut.vgo)[1,$rows]
let vgr = v(xdut.vgr)[1,$rows]
let source_mir = v(xdut.xsrc.mir)[1,$rows]
let source_smid = v(xdut.xsrc.smid)[1,$rows]
let source_dmid = v(xdut.xsrc.dmid)[1,$rows]
let source_omid = v(xdut.xsrc.omid)[1,$rows]
let source_shield_gate = v(xdut.xsrc.shield_gate)[1,$rows]
let source_cascode_gate = v(xdut.xsrc.cascode_gate)[1,$rows]
let pol_n = v(xdut.xpol.pol_n)[1,$rows]
let pol_b = v(xdut.xpol.pol_b)[1,$rows]
let core_v = core_out

setscale step
wrdata core_node_steps.dat sample_s iout_ua core_v
setscale code
wrdata core_node.dat iout_ua iout vddh vdd vddf core_out core_dump mid dmid vgh vsh vpm vpc pc ibm ibg hr vbn vbc vgo vgr source_mir source_smid source_dmid source_omid source_shield_gate source_cascode_gate pol_n pol_b

* FIGURES
* A staircase cut short prints none, and the post script's table check fails the run.
if $rows = steps
  let vout_worst = vecmax(core_out)
  let vdump_worst = vecmax(core_dump)
  let vcore_all = vout_worst*(vout_worst ge vdump_worst) + vdump_worst*(vdump_worst gt vout_worst)
  echo "vcore_max_v = $&vcore_all"
  echo "vcore_out_max_v = $&vout_worst"
  echo "vcore_dump_max_v = $&vdump_worst"
  let vout_fs = core_out[255]
  echo "vcore_fs_v = $&vout_fs"
  let vgh_op = vgh[0]
  echo "vgh_v = $&vgh_op"
end
.endc
.end
