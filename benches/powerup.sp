sustain-sink supply sequencing with IREF present and absent
.param vdd=1.2
.param vddh=3.6
.param tramp=1u
.param vdd_on=0
.param iref_on=1
.param tvdd=1u
.param tvddh=1u
.param edge_top=0
.param vdd_settled=0
.param fall=0
.include ../spice/dac_core.spice

* SUPPLIES
* With vdd_on at 0 the core supply stays dead while VDDH ramps. Otherwise VDD ramps first, or
* with vdd_settled it is up from the start, so the operating point at time zero already holds
* VDDF and IBG at their DC values. With edge_top set, VDDH goes to 3.6 V, the top of its range,
* whatever the corner's VDDH, and with fall set it starts there and falls to 0 V.
vvdd vdd 0 pwl(0 {vdd*vdd_settled} {tvdd} {vdd*vdd_settled} {tvdd+tramp} {vdd*vdd_on})
vvddh vddh 0 pwl(0 {fall ? 3.6 : 0} {tvddh} {fall ? 3.6 : 0} {tvddh+tramp} {fall ? 0 : (edge_top ? 3.6 : vddh)})

* REFERENCE CURRENT
* The reference generator has its own quiet supply, which may be up before VDD.
vquiet quiet 0 {vdd*iref_on}
iref quiet iref {16u*iref_on}
rshunt quiet iref 100meg

* ELECTRODE
* The 100 nF starts uncharged, so the electrode starts at VDDH.
vsense pad iout 0
cpad pad 0 5p
relectrode pad electrode 1k
celectrode electrode vddh 100n
.ic v(electrode)={fall ? 3.6 : 0}

* CONTROLS AT CODE 0
* The logic is on VDD, so its outputs are low while VDD is down and reset holds code 0 after.
vd18 dsrc18 0 0
rd18 dsrc18 d18 1k
vd17 dsrc17 0 0
rd17 dsrc17 d17 1k
vd16 dsrc16 0 0
rd16 dsrc16 d16 1k
vd15 dsrc15 0 0
rd15 dsrc15 d15 1k
vd14 dsrc14 0 0
rd14 dsrc14 d14 1k
vd13 dsrc13 0 0
rd13 dsrc13 d13 1k
vd12 dsrc12 0 0
rd12 dsrc12 d12 1k
vd11 dsrc11 0 0
rd11 dsrc11 d11 1k
vd10 dsrc10 0 0
rd10 dsrc10 d10 1k
vd9 dsrc9 0 0
rd9 dsrc9 d9 1k
vd8 dsrc8 0 0
rd8 dsrc8 d8 1k
vd7 dsrc7 0 0
rd7 dsrc7 d7 1k
vd6 dsrc6 0 0
rd6 dsrc6 d6 1k
vd5 dsrc5 0 0
rd5 dsrc5 d5 1k
vd4 dsrc4 0 0
rd4 dsrc4 d4 1k
vd3 dsrc3 0 0
rd3 dsrc3 d3 1k
vd2 dsrc2 0 0
rd2 dsrc2 d2 1k
vd1 dsrc1 0 0
rd1 dsrc1 d1 1k
vd0 dsrc0 0 0
rd0 dsrc0 d0 1k

* POLARITY
* The logic's reset holds sink polarity, and its outputs are low while VDD is down.
vpol polsrc 0 0
rpol polsrc pol 1k

* STANDBY
* Held low, as the logic's reset leaves it.
vstby stbysrc 0 0
rstby stbysrc stby 1k

* DEVICE UNDER TEST
xdut iout vddh vdd 0 iref
+ d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 pol stby dac_core
.include include/save_nodes.spice

.control
set wr_singlescale
set wr_vecnames

* CASES
* One column per run. Cases 0 to 5 ramp the supplies in either order over 1 us or 10 us, with
* IREF present or absent. Cases 6 and 7 step VDDH to 3.6 V in 10 ns with VDD down. Cases 8 and 9
* step VDDH from 0 V to 3.6 V and back in 10 ns with VDD settled and IREF present.
setplot const
compose vdd_on_case      values 0   0   1   1   0    1    0    0    1    1
compose vdd_settled_case values 0   0   0   0   0    0    0    0    1    1
compose iref_on_case     values 1   0   1   0   1    1    1    0    1    1
compose tramp_case       values 1u  1u  1u  1u  10u  10u  10n  10n  10n  10n
compose tvddh_case       values 1u  1u  3u  3u  1u   12u  1u   1u   1u   1u
compose edge_top_case    values 0   0   0   0   0    0    1    1    1    1
compose fall_case        values 0   0   0   0   0    0    0    0    0    1
compose stop_time_case   values 6u  6u  8u  8u  25u  36u  4u   4u   4u   4u
compose max_step_case    values 2n  2n  2n  2n  20n  20n  2n   2n   2n   2n
compose output_step_case values 2n  2n  2n  2n  2n   2n   0.5n 0.5n 0.5n 0.5n

* The 1 us ramps keep a 2 ns step, which sets the IOUT peak of the row. The 10 us ramps run
* with 20 ns and the 10 ns edges with 2 ns, which leave every rating and core figure within
* 0.1 mV of 2 ns and 0.5 ns steps, and take most of the run time out.
let iout_peak = 0
let ivdd_peak = 0
let core_peak = 0
let case = 0

while case < 10
  let vdd_on = vdd_on_case[case]
  let vdd_settled = vdd_settled_case[case]
  let iref_on = iref_on_case[case]
  let tramp = tramp_case[case]
  let tvddh = tvddh_case[case]
  let edge_top = edge_top_case[case]
  let fall = fall_case[case]
  let stop_time = stop_time_case[case]
  let max_step = max_step_case[case]
  let output_step = output_step_case[case]
  alterparam vdd_on = $&vdd_on
  alterparam vdd_settled = $&vdd_settled
  alterparam iref_on = $&iref_on
  alterparam tramp = $&tramp
  alterparam tvddh = $&tvddh
  alterparam edge_top = $&edge_top
  alterparam fall = $&fall
  reset
  tran $&output_step $&stop_time 0 $&max_step

  let iout_ua = i(vsense)*1e6
  let ivdd_ua = i(vvdd)*1e6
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
  wrdata powerup$&const.case{}.dat iout_ua iout vddh vdd vddf core_out core_dump mid dmid vgh vsh vpm vpc pc ibm ibg hr vbn vbc vgo vgr source_mir source_smid source_dmid source_omid source_shield_gate source_cascode_gate pol_n pol_b

  let run_ivdd = vecmax(ivdd_ua)
  let run_core = vecmax(core_out)*(vecmax(core_out) ge vecmax(core_dump)) + vecmax(core_dump)*(vecmax(core_dump) gt vecmax(core_out))
  if const.tramp gt 20e-9
    let run_iout = vecmax(abs(iout_ua))
    echo "case $&const.case: order $&const.vdd_on iref $&const.iref_on ramp $&const.tramp: iout $&run_iout uA, into VDD $&run_ivdd uA, core $&run_core V"
  else
    * EDGE CASES
    * During a 10 ns edge the electrode charges the IOUT pin's junctions with tens of uA for
    * 10 ns, so the IOUT figure takes the current from 100 ns after the edge, when the 5 ns
    * pad time constant has long passed. The line prints both, and the charge that the pin
    * passes from the edge to the end of the run, beside the part that the settled code-0
    * current carries over the same time.
    let edge_iout = vecmax(abs(iout_ua))
    let run_iout = vecmax(abs(iout_ua)*(time ge (const.tvddh + 110e-9)))
    let settled_from = const.stop_time - 100e-9
    meas tran edge_charge integ i(vsense) from=$&const.tvddh to=$&const.stop_time
    meas tran settled_current avg i(vsense) from=$&settled_from to=$&const.stop_time
    let edge_charge_pc = edge_charge*1e12
    let settled_charge_pc = settled_current*(const.stop_time - const.tvddh)*1e12
    echo "case $&const.case: vdd settled $&const.vdd_settled iref $&const.iref_on vddh fall $&const.fall ramp $&const.tramp: iout $&edge_iout uA in the edge and $&run_iout uA from 100 ns after it, charge $&edge_charge_pc pC of which $&settled_charge_pc pC settled, into VDD $&run_ivdd uA, core $&run_core V"
  end
  let const.iout_peak[0] = const.iout_peak*(const.iout_peak ge run_iout) + run_iout*(run_iout gt const.iout_peak)
  let const.ivdd_peak[0] = const.ivdd_peak*(const.ivdd_peak ge run_ivdd) + run_ivdd*(run_ivdd gt const.ivdd_peak)
  let const.core_peak[0] = const.core_peak*(const.core_peak ge run_core) + run_core*(run_core gt const.core_peak)
  setplot const
  destroy all
  let case = case + 1
end

* FIGURES
echo "iout_max_ua = $&iout_peak"
echo "ivdd_max_ua = $&ivdd_peak"
echo "vcore_max_v = $&core_peak"
.endc
.end
