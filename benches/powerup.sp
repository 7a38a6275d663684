sustain-sink supply sequencing with IREF present and absent
.param vdd=1.2
.param vddh=3.6
.param tramp=1u
.param vdd_on=0
.param iref_on=1
.param tvdd=1u
.param tvddh=1u
.param edge_top=0
.include ../spice/dac_core.spice

* SUPPLIES
* With vdd_on at 0 the core supply stays dead while VDDH ramps. Otherwise VDD ramps first.
* With edge_top set, VDDH goes to 3.6 V, the top of its range, whatever the corner's VDDH.
vvdd vdd 0 pwl(0 0 {tvdd} 0 {tvdd+tramp} {vdd*vdd_on})
vvddh vddh 0 pwl(0 0 {tvddh} 0 {tvddh+tramp} {edge_top ? 3.6 : vddh})

* REFERENCE CURRENT
* The reference generator has its own quiet supply, which may be up before VDD.
vquiet quiet 0 {vdd*iref_on}
iref quiet iref {16u*iref_on}
rshunt quiet iref 100meg

* ELECTRODE
vsense pad iout 0
cpad pad 0 5p
relectrode pad electrode 1k
celectrode electrode vddh 100n
.ic v(electrode)=0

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

* DEVICE UNDER TEST
xdut iout vddh vdd 0 iref
+ d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dac_core
.include include/save_nodes.spice

.control
set wr_singlescale
set wr_vecnames

* CASES
* The 1 us ramps keep a 2 ns step, which sets the IOUT peak of the row. The 10 us ramps run
* with 20 ns and the 10 ns edges with 2 ns, which leave every rating and core figure within
* 0.1 mV of 2 ns and 0.5 ns steps, and take most of the run time out.
* Order, IREF and ramp time of each run. VDDH-first runs keep VDD at 0 V throughout.
let iout_peak = 0
let ivdd_peak = 0
let core_peak = 0
let lv_peak = 0
let case = 0

alterparam vdd_on = 0
alterparam iref_on = 1
alterparam tramp = 1u
alterparam tvddh = 1u
reset
tran 2n 6u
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
let vgh = v(xdut.xprot.vgh)
let vsh = v(xdut.xprot.vsh)
let vpm = v(xdut.xprot.vpm)
let vpc = v(xdut.xprot.vpc)
let pc = v(xdut.xprot.pc)
let ibm = v(xdut.xprot.ibm)
let ibg = v(xdut.ibg)
let hr = v(xdut.xprot.hr)
let vbn = v(xdut.vbn)
let vbc = v(xdut.vbc)
wrdata powerup0.dat iout_ua iout vddh vdd vddf core_out core_dump mid dmid vgh vsh vpm vpc pc ibm ibg hr vbn vbc
let run_iout = vecmax(abs(iout_ua))
let run_ivdd = vecmax(ivdd_ua)
let run_core = vecmax(core_out)*(vecmax(core_out) ge vecmax(core_dump)) + vecmax(core_dump)*(vecmax(core_dump) gt vecmax(core_out))
echo "case 0: order 0 iref 1 ramp 1u: iout $&run_iout uA, into VDD $&run_ivdd uA, core $&run_core V"
let const.iout_peak[0] = const.iout_peak*(const.iout_peak ge run_iout) + run_iout*(run_iout gt const.iout_peak)
let const.ivdd_peak[0] = const.ivdd_peak*(const.ivdd_peak ge run_ivdd) + run_ivdd*(run_ivdd gt const.ivdd_peak)
let const.core_peak[0] = const.core_peak*(const.core_peak ge run_core) + run_core*(run_core gt const.core_peak)
setplot const
destroy all

alterparam vdd_on = 0
alterparam iref_on = 0
alterparam tramp = 1u
alterparam tvddh = 1u
reset
tran 2n 6u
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
let vgh = v(xdut.xprot.vgh)
let vsh = v(xdut.xprot.vsh)
let vpm = v(xdut.xprot.vpm)
let vpc = v(xdut.xprot.vpc)
let pc = v(xdut.xprot.pc)
let ibm = v(xdut.xprot.ibm)
let ibg = v(xdut.ibg)
let hr = v(xdut.xprot.hr)
let vbn = v(xdut.vbn)
let vbc = v(xdut.vbc)
wrdata powerup1.dat iout_ua iout vddh vdd vddf core_out core_dump mid dmid vgh vsh vpm vpc pc ibm ibg hr vbn vbc
let run_iout = vecmax(abs(iout_ua))
let run_ivdd = vecmax(ivdd_ua)
let run_core = vecmax(core_out)*(vecmax(core_out) ge vecmax(core_dump)) + vecmax(core_dump)*(vecmax(core_dump) gt vecmax(core_out))
echo "case 1: order 0 iref 0 ramp 1u: iout $&run_iout uA, into VDD $&run_ivdd uA, core $&run_core V"
let const.iout_peak[0] = const.iout_peak*(const.iout_peak ge run_iout) + run_iout*(run_iout gt const.iout_peak)
let const.ivdd_peak[0] = const.ivdd_peak*(const.ivdd_peak ge run_ivdd) + run_ivdd*(run_ivdd gt const.ivdd_peak)
let const.core_peak[0] = const.core_peak*(const.core_peak ge run_core) + run_core*(run_core gt const.core_peak)
setplot const
destroy all

alterparam vdd_on = 1
alterparam iref_on = 1
alterparam tramp = 1u
alterparam tvddh = 3u
reset
tran 2n 8u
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
let vgh = v(xdut.xprot.vgh)
let vsh = v(xdut.xprot.vsh)
let vpm = v(xdut.xprot.vpm)
let vpc = v(xdut.xprot.vpc)
let pc = v(xdut.xprot.pc)
let ibm = v(xdut.xprot.ibm)
let ibg = v(xdut.ibg)
let hr = v(xdut.xprot.hr)
let vbn = v(xdut.vbn)
let vbc = v(xdut.vbc)
wrdata powerup2.dat iout_ua iout vddh vdd vddf core_out core_dump mid dmid vgh vsh vpm vpc pc ibm ibg hr vbn vbc
let run_iout = vecmax(abs(iout_ua))
let run_ivdd = vecmax(ivdd_ua)
let run_core = vecmax(core_out)*(vecmax(core_out) ge vecmax(core_dump)) + vecmax(core_dump)*(vecmax(core_dump) gt vecmax(core_out))
echo "case 2: order 1 iref 1 ramp 1u: iout $&run_iout uA, into VDD $&run_ivdd uA, core $&run_core V"
let const.iout_peak[0] = const.iout_peak*(const.iout_peak ge run_iout) + run_iout*(run_iout gt const.iout_peak)
let const.ivdd_peak[0] = const.ivdd_peak*(const.ivdd_peak ge run_ivdd) + run_ivdd*(run_ivdd gt const.ivdd_peak)
let const.core_peak[0] = const.core_peak*(const.core_peak ge run_core) + run_core*(run_core gt const.core_peak)
setplot const
destroy all

alterparam vdd_on = 1
alterparam iref_on = 0
alterparam tramp = 1u
alterparam tvddh = 3u
reset
tran 2n 8u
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
let vgh = v(xdut.xprot.vgh)
let vsh = v(xdut.xprot.vsh)
let vpm = v(xdut.xprot.vpm)
let vpc = v(xdut.xprot.vpc)
let pc = v(xdut.xprot.pc)
let ibm = v(xdut.xprot.ibm)
let ibg = v(xdut.ibg)
let hr = v(xdut.xprot.hr)
let vbn = v(xdut.vbn)
let vbc = v(xdut.vbc)
wrdata powerup3.dat iout_ua iout vddh vdd vddf core_out core_dump mid dmid vgh vsh vpm vpc pc ibm ibg hr vbn vbc
let run_iout = vecmax(abs(iout_ua))
let run_ivdd = vecmax(ivdd_ua)
let run_core = vecmax(core_out)*(vecmax(core_out) ge vecmax(core_dump)) + vecmax(core_dump)*(vecmax(core_dump) gt vecmax(core_out))
echo "case 3: order 1 iref 0 ramp 1u: iout $&run_iout uA, into VDD $&run_ivdd uA, core $&run_core V"
let const.iout_peak[0] = const.iout_peak*(const.iout_peak ge run_iout) + run_iout*(run_iout gt const.iout_peak)
let const.ivdd_peak[0] = const.ivdd_peak*(const.ivdd_peak ge run_ivdd) + run_ivdd*(run_ivdd gt const.ivdd_peak)
let const.core_peak[0] = const.core_peak*(const.core_peak ge run_core) + run_core*(run_core gt const.core_peak)
setplot const
destroy all

alterparam vdd_on = 0
alterparam iref_on = 1
alterparam tramp = 10u
alterparam tvddh = 1u
reset
tran 2n 25u 0 20n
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
let vgh = v(xdut.xprot.vgh)
let vsh = v(xdut.xprot.vsh)
let vpm = v(xdut.xprot.vpm)
let vpc = v(xdut.xprot.vpc)
let pc = v(xdut.xprot.pc)
let ibm = v(xdut.xprot.ibm)
let ibg = v(xdut.ibg)
let hr = v(xdut.xprot.hr)
let vbn = v(xdut.vbn)
let vbc = v(xdut.vbc)
wrdata powerup4.dat iout_ua iout vddh vdd vddf core_out core_dump mid dmid vgh vsh vpm vpc pc ibm ibg hr vbn vbc
let run_iout = vecmax(abs(iout_ua))
let run_ivdd = vecmax(ivdd_ua)
let run_core = vecmax(core_out)*(vecmax(core_out) ge vecmax(core_dump)) + vecmax(core_dump)*(vecmax(core_dump) gt vecmax(core_out))
echo "case 4: order 0 iref 1 ramp 10u: iout $&run_iout uA, into VDD $&run_ivdd uA, core $&run_core V"
let const.iout_peak[0] = const.iout_peak*(const.iout_peak ge run_iout) + run_iout*(run_iout gt const.iout_peak)
let const.ivdd_peak[0] = const.ivdd_peak*(const.ivdd_peak ge run_ivdd) + run_ivdd*(run_ivdd gt const.ivdd_peak)
let const.core_peak[0] = const.core_peak*(const.core_peak ge run_core) + run_core*(run_core gt const.core_peak)
setplot const
destroy all

alterparam vdd_on = 1
alterparam iref_on = 1
alterparam tramp = 10u
alterparam tvddh = 12u
reset
tran 2n 36u 0 20n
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
let vgh = v(xdut.xprot.vgh)
let vsh = v(xdut.xprot.vsh)
let vpm = v(xdut.xprot.vpm)
let vpc = v(xdut.xprot.vpc)
let pc = v(xdut.xprot.pc)
let ibm = v(xdut.xprot.ibm)
let ibg = v(xdut.ibg)
let hr = v(xdut.xprot.hr)
let vbn = v(xdut.vbn)
let vbc = v(xdut.vbc)
wrdata powerup5.dat iout_ua iout vddh vdd vddf core_out core_dump mid dmid vgh vsh vpm vpc pc ibm ibg hr vbn vbc
let run_iout = vecmax(abs(iout_ua))
let run_ivdd = vecmax(ivdd_ua)
let run_core = vecmax(core_out)*(vecmax(core_out) ge vecmax(core_dump)) + vecmax(core_dump)*(vecmax(core_dump) gt vecmax(core_out))
echo "case 5: order 1 iref 1 ramp 10u: iout $&run_iout uA, into VDD $&run_ivdd uA, core $&run_core V"
let const.iout_peak[0] = const.iout_peak*(const.iout_peak ge run_iout) + run_iout*(run_iout gt const.iout_peak)
let const.ivdd_peak[0] = const.ivdd_peak*(const.ivdd_peak ge run_ivdd) + run_ivdd*(run_ivdd gt const.ivdd_peak)
let const.core_peak[0] = const.core_peak*(const.core_peak ge run_core) + run_core*(run_core gt const.core_peak)
setplot const
destroy all

* FAST VDDH EDGE
* VDDH steps to 3.6 V in 10 ns while VDD is down, at every corner, so the VSH and VPC divider
* has to follow through its capacitors alone. The ratings script reads these two tables once more
* under the edge prefix. During the edge the electrode charges the IOUT pin's junctions, up to
* 51 uA for 10 ns, so the IOUT figure takes the current from 100 ns after the edge, when the
* 5 ns pad time constant has long passed. The case line prints both.
alterparam vdd_on = 0
alterparam iref_on = 1
alterparam tramp = 10n
alterparam edge_top = 1
alterparam tvddh = 1u
reset
tran 0.5n 4u 0 2n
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
let vgh = v(xdut.xprot.vgh)
let vsh = v(xdut.xprot.vsh)
let vpm = v(xdut.xprot.vpm)
let vpc = v(xdut.xprot.vpc)
let pc = v(xdut.xprot.pc)
let ibm = v(xdut.xprot.ibm)
let ibg = v(xdut.ibg)
let hr = v(xdut.xprot.hr)
let vbn = v(xdut.vbn)
let vbc = v(xdut.vbc)
wrdata powerup6.dat iout_ua iout vddh vdd vddf core_out core_dump mid dmid vgh vsh vpm vpc pc ibm ibg hr vbn vbc
let edge_iout = vecmax(abs(iout_ua))
let run_iout = vecmax(abs(iout_ua)*(time ge 1.11e-6))
let run_ivdd = vecmax(ivdd_ua)
let run_core = vecmax(core_out)*(vecmax(core_out) ge vecmax(core_dump)) + vecmax(core_dump)*(vecmax(core_dump) gt vecmax(core_out))
echo "case 6: order 0 iref 1 ramp 10n: iout $&edge_iout uA in the edge and $&run_iout uA from 100 ns after it, into VDD $&run_ivdd uA, core $&run_core V"
let const.iout_peak[0] = const.iout_peak*(const.iout_peak ge run_iout) + run_iout*(run_iout gt const.iout_peak)
let const.ivdd_peak[0] = const.ivdd_peak*(const.ivdd_peak ge run_ivdd) + run_ivdd*(run_ivdd gt const.ivdd_peak)
let const.core_peak[0] = const.core_peak*(const.core_peak ge run_core) + run_core*(run_core gt const.core_peak)
setplot const
destroy all

alterparam vdd_on = 0
alterparam iref_on = 0
alterparam tramp = 10n
alterparam edge_top = 1
alterparam tvddh = 1u
reset
tran 0.5n 4u 0 2n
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
let vgh = v(xdut.xprot.vgh)
let vsh = v(xdut.xprot.vsh)
let vpm = v(xdut.xprot.vpm)
let vpc = v(xdut.xprot.vpc)
let pc = v(xdut.xprot.pc)
let ibm = v(xdut.xprot.ibm)
let ibg = v(xdut.ibg)
let hr = v(xdut.xprot.hr)
let vbn = v(xdut.vbn)
let vbc = v(xdut.vbc)
wrdata powerup7.dat iout_ua iout vddh vdd vddf core_out core_dump mid dmid vgh vsh vpm vpc pc ibm ibg hr vbn vbc
let edge_iout = vecmax(abs(iout_ua))
let run_iout = vecmax(abs(iout_ua)*(time ge 1.11e-6))
let run_ivdd = vecmax(ivdd_ua)
let run_core = vecmax(core_out)*(vecmax(core_out) ge vecmax(core_dump)) + vecmax(core_dump)*(vecmax(core_dump) gt vecmax(core_out))
echo "case 7: order 0 iref 0 ramp 10n: iout $&edge_iout uA in the edge and $&run_iout uA from 100 ns after it, into VDD $&run_ivdd uA, core $&run_core V"
let const.iout_peak[0] = const.iout_peak*(const.iout_peak ge run_iout) + run_iout*(run_iout gt const.iout_peak)
let const.ivdd_peak[0] = const.ivdd_peak*(const.ivdd_peak ge run_ivdd) + run_ivdd*(run_ivdd gt const.ivdd_peak)
let const.core_peak[0] = const.core_peak*(const.core_peak ge run_core) + run_core*(run_core gt const.core_peak)
setplot const
destroy all

* FIGURES
echo "iout_max_ua = $&iout_peak"
echo "ivdd_max_ua = $&ivdd_peak"
echo "vcore_max_v = $&core_peak"
.endc
.end
