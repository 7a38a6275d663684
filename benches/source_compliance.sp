sustain-sink full-scale source current over the source compliance range
.param vdd=1.2
.param vddh=3.6
.include ../spice/dac_core.spice
.include include/static_rig.spice
.include include/static_controls.spice

* ELECTRODE SIDE
vout out 0 0.2
vsense out iout 0

.control
set wr_singlescale
set wr_vecnames

* FULL SCALE IN SOURCE POLARITY
let vlogic = 0
let top = 0
op
let const.vlogic[0] = v(vdd)
let const.top[0] = v(vddh) - 1.0
setplot const
destroy all
let line = 0
while line < 19
  alter vd$&line{} dc = $&vlogic
  let line = line + 1
end
alter vpol dc = $&vlogic

* IOUT SWEEP
* IOUT steps by 0.1 V from 0.2 V up to VDDH - 1.0 V, the last point exactly there.
let points = 1 + ceil((top - 0.2)/0.1 - 1e-6)
let point = vector(points)
let source_ua = vector(points)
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
  let level = 0.2 + 0.1*p
  if p = points - 1
    let level = top
  end
  alter vout dc = $&level
  op
  let const.point[p] = p
  let const.source_ua[p] = -i(vsense)*1e6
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
let spread = vecmax(source_ua) - vecmin(source_ua)
let fs_low = source_ua[0]
let fs_high = source_ua[points - 1]
let core_max = vecmax(core_out)
echo "source_delta_fs_lsb = $&spread"
echo "source_fs_low_ua = $&fs_low"
echo "source_fs_high_ua = $&fs_high"
echo "source_core_max_v = $&core_max"
wrdata source_compliance.dat source_ua iout vddh vdd vddf core_out core_dump mid dmid vgh vsh vpm vpc pc ibm ibg hr vbn vbc vgo vgr source_mir source_smid source_dmid source_omid source_shield_gate source_cascode_gate pol_n pol_b
.endc
.end
