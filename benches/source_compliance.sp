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
let core_out = vector(points)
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
  let const.core_out[p] = v(xdut.core_out)
  setplot const
  destroy all
  let p = p + 1
end

* FIGURES
setplot const
let spread = vecmax(source_ua) - vecmin(source_ua)
let fs_low = source_ua[0]
let fs_high = source_ua[points - 1]
let core_max = vecmax(core_out)
echo "source_delta_fs_lsb = $&spread"
echo "source_fs_low_ua = $&fs_low"
echo "source_fs_high_ua = $&fs_high"
echo "source_core_max_v = $&core_max"
.endc
.end
