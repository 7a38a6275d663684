sustain-sink output current at code 0
.param vdd=1.2
.param vddh=3.6
.include ../spice/dac_core.spice
.include include/static_rig.spice
.include include/static_controls.spice

* ELECTRODE SIDE
* IOUT at VDDH, and then at the low end of the polarity's compliance range.
vout out 0 {vddh}
vsense out iout 0

.control
set wr_singlescale
set wr_vecnames

* IOUT LEVELS
* Every control stays at 0 V, so the register holds code 0. IOUT is set to VDDH first,
* where the row is judged, and then to 1.2 V, the bottom of the compliance range.
let points = 2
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
  if p = 1
    let low = 1.2 - 1.0*(@vpol[dc] gt 0)
    alter vout dc = $&low
  end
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
let at_vddh = iout_ua[0]
let at_low = iout_ua[1]
let core_zero = core_out[0]
echo "iout_ua = $&at_vddh"
let magnitude = abs(at_vddh)*(abs(at_vddh) ge abs(at_low)) + abs(at_low)*(abs(at_low) gt abs(at_vddh))
echo "iout_low_ua = $&at_low"
echo "iout_magnitude_ua = $&magnitude"
echo "vcore_zero_v = $&core_zero"
wrdata zero_code.dat iout_ua iout vddh vdd vddf core_out core_dump mid dmid vgh vsh vpm vpc pc ibm ibg hr vbn vbc vgo vgr source_mir source_smid source_dmid source_omid source_shield_gate source_cascode_gate pol_n pol_b
.endc
.end
