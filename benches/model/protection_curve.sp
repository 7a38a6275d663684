model block run, core voltage and output current of the protection block against the array current
* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vquiet quiet 0 {vdd}
iref quiet iref 16u
rshunt quiet iref 100meg

* BIAS
xbias iref vbn vbc ibg vddf vdd 0 0 cascode_bias

* ELECTRODE SIDE
* IOUT is held at the electrode voltage that the model is asked for.
vout out 0 {vout}
vsense out iout 0

* ARRAY CURRENTS
* The array is replaced by the current it sinks. The dump side carries the rest of full scale.
icore core_out 0 dc 0
idump core_dump 0 dc 255u

* PROTECTION
xprot iout vddh core_out core_dump vbn ibg vdd vddf 0 vgh vgh protection

.save i(vsense) v(core_out) v(core_dump)

.control
set wr_singlescale
set wr_vecnames

* ARRAY CURRENT POINTS
compose array_ua values 0 0.5 1 2 4 8 16 24 32 48 64 96 128 160 192 224 240 255 262
let points = length(array_ua)
let iout_ua = vector(points)
let core_v = vector(points)
let dump_v = vector(points)

let p = 0
while p < points
  let core = array_ua[p]*1e-6
  let dump = 255e-6 - core
  let dump = dump*(dump gt 0)
  alter icore dc = $&core
  alter idump dc = $&dump
  op
  let const.iout_ua[p] = i(vsense)*1e6
  let const.core_v[p] = v(core_out)
  let const.dump_v[p] = v(core_dump)
  setplot const
  destroy all
  let p = p + 1
end

setplot const
setscale array_ua
wrdata protection_curve.dat iout_ua core_v dump_v
.endc
.end
