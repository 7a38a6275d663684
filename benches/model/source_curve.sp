model block run, output current in both polarities against the array current, IOUT at one level
* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vquiet quiet 0 {vdd}
iref quiet iref 16u
rshunt quiet iref 100meg

* SINK POLARITY
* The output cascode takes VGH and the source stack's gate sits at VSS, as the polarity block
* sets them at DC. The array is replaced by the current it sinks.
xbias_sink iref vbn_sink vbc_sink ibg_sink vddf_sink vdd 0 0 cascode_bias
vsink_out sink_out 0 {vout}
vsink sink_out sink_iout 0
icore_sink sink_core 0 dc 0
idump_sink sink_dump 0 dc 255u
xprot_sink sink_iout vddh sink_core sink_dump vbn_sink ibg_sink vdd vddf_sink 0 vgh_sink vgh_sink protection
xsrc_sink sink_iout sink_core 0 vddh 0 source_mirror

* SOURCE POLARITY
* A second copy with the gates swapped. Its bias block has a reference source of its own.
iref_source quiet iref_source 16u
rshunt_source quiet iref_source 100meg
xbias_source iref_source vbn_source vbc_source ibg_source vddf_source vdd 0 0 cascode_bias
vsource_out source_out 0 {vout}
vsource source_out source_iout 0
icore_source source_core 0 dc 0
idump_source source_dump 0 dc 255u
xprot_source source_iout vddh source_core source_dump vbn_source ibg_source vdd vddf_source 0 0 vgh_source protection
xsrc_source source_iout source_core vgh_source vddh 0 source_mirror

.save i(vsink) i(vsource) v(sink_core) v(source_core)

.control
set wr_singlescale
set wr_vecnames

* ARRAY CURRENT POINTS
compose array_ua values 0 0.5 1 2 4 8 16 24 32 48 64 96 128 160 192 224 240 255 262
let points = length(array_ua)
let sink_ua = vector(points)
let source_ua = vector(points)
let sink_core_v = vector(points)
let source_core_v = vector(points)

let p = 0
while p < points
  let core = array_ua[p]*1e-6
  let dump = 255e-6 - core
  let dump = dump*(dump gt 0)
  alter icore_sink dc = $&core
  alter idump_sink dc = $&dump
  alter icore_source dc = $&core
  alter idump_source dc = $&dump
  op
  let const.sink_ua[p] = i(vsink)*1e6
  let const.source_ua[p] = -i(vsource)*1e6
  let const.sink_core_v[p] = v(sink_core)
  let const.source_core_v[p] = v(source_core)
  setplot const
  destroy all
  let p = p + 1
end

setplot const
setscale array_ua
wrdata source_curve.dat sink_ua source_ua sink_core_v source_core_v
.endc
.end
