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
  let core = v(xdut.core_out)
  let const.core_max[0] = const.core_max*(const.core_max ge core) + core*(core gt const.core_max)
  setplot const
  destroy all
  let sink_ua[c] = reading

  alter vpol dc = $&vlogic
  op
  let const.reading[0] = -i(vsense)*1e6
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
.endc
.end
