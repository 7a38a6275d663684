sustain-sink sourced against sunk current at four codes
.param vdd=1.2
.param vddh=3.6
.include ../spice/dac_core.spice
.include include/static_rig.spice
.include include/static_controls.spice

* ELECTRODE SIDE
* IOUT sits at VCM = (VDDH + 0.2 V)/2, where the biphasic bench returns the electrode.
vout out 0 {(vddh+0.2)/2}
vsense out iout 0

.control
set wr_singlescale
set wr_vecnames

* LOGIC LEVEL
let vlogic = 0
op
let const.vlogic[0] = v(vdd)
setplot const
destroy all

* CODES
* Thermometer control 4 + k is on when the upper nibble exceeds k, and controls 0 to 3 carry
* the lower nibble. Each code runs in sink polarity and then in source polarity.
compose codes values 1 16 128 255
let sink_ua = vector(4)
let source_ua = vector(4)
let excess_ua = vector(4)
let error_percent = vector(4)
let core_max = 0
let reading = 0

* NODE TABLE
* One row for each operating point, the sink and then the source run of each code.
let points = 8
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
let row = 0

let c = 0
while c < 4
  let code = codes[c]
  let k = 0
  while k < 15
    let line = k + 4
    let level = vlogic*(floor(code/16) gt k)
    alter vd$&line{} dc = $&level
    let k = k + 1
  end
  let j = 0
  while j < 4
    let level = vlogic*(floor(code/(2^j)) - 2*floor(code/(2^(j+1))))
    alter vd$&j{} dc = $&level
    let j = j + 1
  end

  alter vpol dc = 0
  op
  let const.reading[0] = i(vsense)*1e6
  let const.point[const.row] = const.row
  let const.iout_ua[const.row] = i(vsense)*1e6
  let const.iout[const.row] = v(iout)
  let const.vddh[const.row] = v(vddh)
  let const.vdd[const.row] = v(vdd)
  let const.vddf[const.row] = v(xdut.vddf)
  let const.core_out[const.row] = v(xdut.core_out)
  let const.core_dump[const.row] = v(xdut.core_dump)
  let const.mid[const.row] = v(xdut.xprot.mid)
  let const.dmid[const.row] = v(xdut.xprot.dmid)
  let const.vgh[const.row] = v(xdut.vgh)
  let const.vsh[const.row] = v(xdut.xprot.vsh)
  let const.vpm[const.row] = v(xdut.xprot.vpm)
  let const.vpc[const.row] = v(xdut.xprot.vpc)
  let const.pc[const.row] = v(xdut.xprot.pc)
  let const.ibm[const.row] = v(xdut.xprot.ibm)
  let const.ibg[const.row] = v(xdut.ibg)
  let const.hr[const.row] = v(xdut.xprot.hr)
  let const.vbn[const.row] = v(xdut.vbn)
  let const.vbc[const.row] = v(xdut.vbc)
  let const.vgo[const.row] = v(xdut.vgo)
  let const.vgr[const.row] = v(xdut.vgr)
  let const.source_mir[const.row] = v(xdut.xsrc.mir)
  let const.source_smid[const.row] = v(xdut.xsrc.smid)
  let const.source_dmid[const.row] = v(xdut.xsrc.dmid)
  let const.source_omid[const.row] = v(xdut.xsrc.omid)
  let const.source_shield_gate[const.row] = v(xdut.xsrc.shield_gate)
  let const.source_cascode_gate[const.row] = v(xdut.xsrc.cascode_gate)
  let const.pol_n[const.row] = v(xdut.xpol.pol_n)
  let const.pol_b[const.row] = v(xdut.xpol.pol_b)
  let const.row = const.row + 1
  let core = v(xdut.core_out)
  let const.core_max[0] = const.core_max*(const.core_max ge core) + core*(core gt const.core_max)
  setplot const
  destroy all
  let sink_ua[c] = reading

  alter vpol dc = $&vlogic
  op
  let const.reading[0] = -i(vsense)*1e6
  let const.point[const.row] = const.row
  let const.iout_ua[const.row] = i(vsense)*1e6
  let const.iout[const.row] = v(iout)
  let const.vddh[const.row] = v(vddh)
  let const.vdd[const.row] = v(vdd)
  let const.vddf[const.row] = v(xdut.vddf)
  let const.core_out[const.row] = v(xdut.core_out)
  let const.core_dump[const.row] = v(xdut.core_dump)
  let const.mid[const.row] = v(xdut.xprot.mid)
  let const.dmid[const.row] = v(xdut.xprot.dmid)
  let const.vgh[const.row] = v(xdut.vgh)
  let const.vsh[const.row] = v(xdut.xprot.vsh)
  let const.vpm[const.row] = v(xdut.xprot.vpm)
  let const.vpc[const.row] = v(xdut.xprot.vpc)
  let const.pc[const.row] = v(xdut.xprot.pc)
  let const.ibm[const.row] = v(xdut.xprot.ibm)
  let const.ibg[const.row] = v(xdut.ibg)
  let const.hr[const.row] = v(xdut.xprot.hr)
  let const.vbn[const.row] = v(xdut.vbn)
  let const.vbc[const.row] = v(xdut.vbc)
  let const.vgo[const.row] = v(xdut.vgo)
  let const.vgr[const.row] = v(xdut.vgr)
  let const.source_mir[const.row] = v(xdut.xsrc.mir)
  let const.source_smid[const.row] = v(xdut.xsrc.smid)
  let const.source_dmid[const.row] = v(xdut.xsrc.dmid)
  let const.source_omid[const.row] = v(xdut.xsrc.omid)
  let const.source_shield_gate[const.row] = v(xdut.xsrc.shield_gate)
  let const.source_cascode_gate[const.row] = v(xdut.xsrc.cascode_gate)
  let const.pol_n[const.row] = v(xdut.xpol.pol_n)
  let const.pol_b[const.row] = v(xdut.xpol.pol_b)
  let const.row = const.row + 1
  let core = v(xdut.core_out)
  let const.core_max[0] = const.core_max*(const.core_max ge core) + core*(core gt const.core_max)
  setplot const
  destroy all
  let source_ua[c] = reading

  * The limit is 1 % of the sunk current plus 0.25 LSB, so the figure passes at zero or below.
  let difference = abs(source_ua[c] - sink_ua[c])
  let excess_ua[c] = difference - (0.01*sink_ua[c] + 0.25)
  let error_percent[c] = 100*(source_ua[c] - sink_ua[c])/sink_ua[c]
  let sunk = sink_ua[c]
  let sourced = source_ua[c]
  let error = error_percent[c]
  echo "code $&code: sink $&sunk uA, source $&sourced uA, error $&error %"
  let c = c + 1
end

* FIGURES
let worst_excess = vecmax(excess_ua)
let worst_error = vecmax(abs(error_percent))
let full_scale_source = source_ua[3]
echo "match_excess_ua = $&worst_excess"
echo "match_error_max_percent = $&worst_error"
echo "source_fs_ua = $&full_scale_source"
echo "match_core_max_v = $&core_max"
setscale point
wrdata source_match.dat iout_ua iout vddh vdd vddf core_out core_dump mid dmid vgh vsh vpm vpc pc ibm ibg hr vbn vbc vgo vgr source_mir source_smid source_dmid source_omid source_shield_gate source_cascode_gate pol_n pol_b
.endc
.end
