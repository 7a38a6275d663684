sustain-sink core nodes over all 256 codes, one operating point per code
.param vdd=1.2
.param vddh=3.6
.include ../spice/dac_core.spice
.include include/static_rig.spice
.include include/static_controls.spice

* ELECTRODE SIDE
* IOUT is held at VDDH, where the code-0 climb of CORE_OUT is largest.
vout out 0 {vddh}
vsense out iout 0

* At slow every fallback failed at code 7 while the plain Newton attempt came first, so it is
* skipped, as in the agreement op loop.
.option noopiter

.control
set wr_singlescale
set wr_vecnames

* SWEEP STORAGE
let codes = 256
let code = vector(codes)
let iout_ua = vector(codes)
let iout = vector(codes)
let vddh = vector(codes)
let vdd = vector(codes)
let vddf = vector(codes)
let core_out = vector(codes)
let core_dump = vector(codes)
let mid = vector(codes)
let dmid = vector(codes)
let vgh = vector(codes)
let vsh = vector(codes)
let vpm = vector(codes)
let vpc = vector(codes)
let pc = vector(codes)
let ibm = vector(codes)
let ibg = vector(codes)
let hr = vector(codes)
let vbn = vector(codes)
let vbc = vector(codes)
let vgo = vector(codes)
let vgr = vector(codes)
let source_mir = vector(codes)
let source_smid = vector(codes)
let source_dmid = vector(codes)
let source_omid = vector(codes)
let source_shield_gate = vector(codes)
let source_cascode_gate = vector(codes)
let pol_n = vector(codes)
let pol_b = vector(codes)

* LOGIC LEVEL
let vlogic = 0
op
let const.vlogic[0] = v(vdd)
setplot const
destroy all

* CODE SWEEP
let c = 0
while c < codes
  let th = floor(c/16)
  let lv = vlogic*(th gt 0)
  alter vd4 dc = $&lv
  let lv = vlogic*(th gt 1)
  alter vd5 dc = $&lv
  let lv = vlogic*(th gt 2)
  alter vd6 dc = $&lv
  let lv = vlogic*(th gt 3)
  alter vd7 dc = $&lv
  let lv = vlogic*(th gt 4)
  alter vd8 dc = $&lv
  let lv = vlogic*(th gt 5)
  alter vd9 dc = $&lv
  let lv = vlogic*(th gt 6)
  alter vd10 dc = $&lv
  let lv = vlogic*(th gt 7)
  alter vd11 dc = $&lv
  let lv = vlogic*(th gt 8)
  alter vd12 dc = $&lv
  let lv = vlogic*(th gt 9)
  alter vd13 dc = $&lv
  let lv = vlogic*(th gt 10)
  alter vd14 dc = $&lv
  let lv = vlogic*(th gt 11)
  alter vd15 dc = $&lv
  let lv = vlogic*(th gt 12)
  alter vd16 dc = $&lv
  let lv = vlogic*(th gt 13)
  alter vd17 dc = $&lv
  let lv = vlogic*(th gt 14)
  alter vd18 dc = $&lv
  let lv = vlogic*(floor(c/8) - 2*floor(c/16))
  alter vd3 dc = $&lv
  let lv = vlogic*(floor(c/4) - 2*floor(c/8))
  alter vd2 dc = $&lv
  let lv = vlogic*(floor(c/2) - 2*floor(c/4))
  alter vd1 dc = $&lv
  let lv = vlogic*(c - 2*floor(c/2))
  alter vd0 dc = $&lv
  op
  let const.code[c] = c
  let const.iout_ua[c] = i(vsense)*1e6
  let const.iout[c] = v(iout)
  let const.vddh[c] = v(vddh)
  let const.vdd[c] = v(vdd)
  let const.vddf[c] = v(xdut.vddf)
  let const.core_out[c] = v(xdut.core_out)
  let const.core_dump[c] = v(xdut.core_dump)
  let const.mid[c] = v(xdut.xprot.mid)
  let const.dmid[c] = v(xdut.xprot.dmid)
  let const.vgh[c] = v(xdut.vgh)
  let const.vsh[c] = v(xdut.xprot.vsh)
  let const.vpm[c] = v(xdut.xprot.vpm)
  let const.vpc[c] = v(xdut.xprot.vpc)
  let const.pc[c] = v(xdut.xprot.pc)
  let const.ibm[c] = v(xdut.xprot.ibm)
  let const.ibg[c] = v(xdut.ibg)
  let const.hr[c] = v(xdut.xprot.hr)
  let const.vbn[c] = v(xdut.vbn)
  let const.vbc[c] = v(xdut.vbc)
  let const.vgo[c] = v(xdut.vgo)
  let const.vgr[c] = v(xdut.vgr)
  let const.source_mir[c] = v(xdut.xsrc.mir)
  let const.source_smid[c] = v(xdut.xsrc.smid)
  let const.source_dmid[c] = v(xdut.xsrc.dmid)
  let const.source_omid[c] = v(xdut.xsrc.omid)
  let const.source_shield_gate[c] = v(xdut.xsrc.shield_gate)
  let const.source_cascode_gate[c] = v(xdut.xsrc.cascode_gate)
  let const.pol_n[c] = v(xdut.xpol.pol_n)
  let const.pol_b[c] = v(xdut.xpol.pol_b)
  setplot const
  destroy all
  let c = c + 1
end

* FIGURES
setplot const
setscale code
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
wrdata core_node.dat iout_ua iout vddh vdd vddf core_out core_dump mid dmid vgh vsh vpm vpc pc ibm ibg hr vbn vbc vgo vgr source_mir source_smid source_dmid source_omid source_shield_gate source_cascode_gate pol_n pol_b
.endc
.end
