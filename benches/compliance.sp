sustain-sink full-scale current over the compliance range
.param vdd=1.2
.param vddh=3.6
.include ../spice/dac_core.spice
.include include/static_rig.spice
.include include/static_controls.spice

* ELECTRODE SIDE
vout out 0 {vddh}
vsense out iout 0

.control
set wr_singlescale
set wr_vecnames

* FULL SCALE
let vlogic = 0
let top = 0
op
let const.vlogic[0] = v(vdd)
let const.top[0] = v(vddh)
setplot const
destroy all
alter vd18 dc = $&vlogic
alter vd17 dc = $&vlogic
alter vd16 dc = $&vlogic
alter vd15 dc = $&vlogic
alter vd14 dc = $&vlogic
alter vd13 dc = $&vlogic
alter vd12 dc = $&vlogic
alter vd11 dc = $&vlogic
alter vd10 dc = $&vlogic
alter vd9 dc = $&vlogic
alter vd8 dc = $&vlogic
alter vd7 dc = $&vlogic
alter vd6 dc = $&vlogic
alter vd5 dc = $&vlogic
alter vd4 dc = $&vlogic
alter vd3 dc = $&vlogic
alter vd2 dc = $&vlogic
alter vd1 dc = $&vlogic
alter vd0 dc = $&vlogic

* IOUT SWEEP
* IOUT steps by 0.1 V from 1.2 V up to VDDH, the last point exactly at VDDH.
let points = 1 + ceil((top - 1.2)/0.1 - 1e-6)
let point = vector(points)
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

let p = 0
while p < points
  let level = 1.2 + 0.1*p
  if p = points - 1
    let level = top
  end
  alter vout dc = $&level
  op
  let const.point[p] = p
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

* FIGURES
setplot const
setscale point
let spread = vecmax(iout_ua) - vecmin(iout_ua)
let fs_top = iout_ua[points - 1]
let fs_bottom = iout_ua[0]
let cascode_vds_low = mid[0] - core_out[0]
echo "delta_fs_lsb = $&spread"
echo "fs_top_ua = $&fs_top"
echo "fs_bottom_ua = $&fs_bottom"
echo "cascode_vds_low_v = $&cascode_vds_low"
wrdata compliance.dat iout_ua iout vddh vdd vddf core_out core_dump mid dmid vgh vsh vpm vpc pc ibm ibg hr vbn vbc vgo vgr source_mir source_smid source_dmid source_omid source_shield_gate source_cascode_gate pol_n pol_b
.endc
.end
