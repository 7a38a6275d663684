sustain-sink standby power and IOUT leakage
.param vdd=1.2
.param vddh=3.6
.include ../spice/dac_core.spice
.include include/static_rig.spice
.include include/static_controls.spice
.param stby=1

* ELECTRODE SIDE
vout out 0 {vddh}
vsense out iout 0

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINTS
* Every control stays at 0 V and STBY is high. IOUT sits at VDDH, where the ratings are judged,
* first with IREF off, as the gated generator leaves it, and then with IREF left on.
let points = 2
let point = vector(points)
let iref_ua = vector(points)
let power_uw = vector(points)
let iref_v = vector(points)
let iout_ua = vector(points)
let iout = vector(points)
let vddh = vector(points)
let vdd = vector(points)
let vddf = vector(points)
let core_out = vector(points)
let core_dump = vector(points)
let mid = vector(points)
let dmid = vector(points)
let vgh = vector(points)
let vsh = vector(points)
let vpm = vector(points)
let vpc = vector(points)
let pc = vector(points)
let ibm = vector(points)
let ibg = vector(points)
let hr = vector(points)
let vbn = vector(points)
let vbc = vector(points)
let vgo = vector(points)
let vgr = vector(points)
let source_mir = vector(points)
let source_smid = vector(points)
let source_dmid = vector(points)
let source_omid = vector(points)
let source_shield_gate = vector(points)
let source_cascode_gate = vector(points)
let pol_n = vector(points)
let pol_b = vector(points)

compose iref_level values 0 16e-6
let p = 0
while p < points
  let level = iref_level[p]
  alter iref dc = $&level
  op
  let const.point[p] = p
  let const.iref_ua[p] = level*1e6
  let const.power_uw[p] = (-v(vdd)*i(vvdd) - v(vddh)*i(vvddh))*1e6
  let const.iref_v[p] = v(iref)
  let const.iout_ua[p] = i(vsense)*1e6
  let const.iout[p] = v(iout)
  let const.vddh[p] = v(vddh)
  let const.vdd[p] = v(vdd)
  let const.vddf[p] = v(xdut.vddf)
  let const.core_out[p] = v(xdut.core_out)
  let const.core_dump[p] = v(xdut.core_dump)
  let const.mid[p] = v(xdut.xprot.mid)
  let const.dmid[p] = v(xdut.xprot.dmid)
  let const.vgh[p] = v(xdut.vgh)
  let const.vsh[p] = v(xdut.xprot.vsh)
  let const.vpm[p] = v(xdut.xprot.vpm)
  let const.vpc[p] = v(xdut.xprot.vpc)
  let const.pc[p] = v(xdut.xprot.pc)
  let const.ibm[p] = v(xdut.xprot.ibm)
  let const.ibg[p] = v(xdut.ibg)
  let const.hr[p] = v(xdut.xprot.hr)
  let const.vbn[p] = v(xdut.vbn)
  let const.vbc[p] = v(xdut.vbc)
  let const.vgo[p] = v(xdut.vgo)
  let const.vgr[p] = v(xdut.vgr)
  let const.source_mir[p] = v(xdut.xsrc.mir)
  let const.source_smid[p] = v(xdut.xsrc.smid)
  let const.source_dmid[p] = v(xdut.xsrc.dmid)
  let const.source_omid[p] = v(xdut.xsrc.omid)
  let const.source_shield_gate[p] = v(xdut.xsrc.shield_gate)
  let const.source_cascode_gate[p] = v(xdut.xsrc.cascode_gate)
  let const.pol_n[p] = v(xdut.xpol.pol_n)
  let const.pol_b[p] = v(xdut.xpol.pol_b)
  setplot const
  destroy all
  let p = p + 1
end

* IOUT SWEEP
* IREF off again, IOUT from VDDH down to 0 V. The sweep starts from the solution at VDDH.
alter iref dc = 0
let top = const.vddh[0]
dc vout $&top 0 -0.1
let leak_ua = abs(i(vsense))*1e6
let leak_max_ua = maximum(leak_ua)
echo "leak_max_ua = $&leak_max_ua"
setplot const

* FIGURES
setscale point
let power_off = power_uw[0]
let power_on = power_uw[1]
let iref_pin = iref_v[1]
let iref_power = 16*iref_v[1]
let leak_vddh = abs(iout_ua[0])
echo "power_uw = $&power_off"
echo "power_iref_on_uw = $&power_on"
echo "iref_pin_v = $&iref_pin"
echo "iref_power_uw = $&iref_power"
echo "leak_vddh_ua = $&leak_vddh"
wrdata standby.dat iout_ua iout vddh vdd vddf core_out core_dump mid dmid vgh vsh vpm vpc pc ibm ibg hr vbn vbc vgo vgr source_mir source_smid source_dmid source_omid source_shield_gate source_cascode_gate pol_n pol_b
.endc
.end
