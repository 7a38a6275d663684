unit_array static transfer over all 256 codes
.param vdd=1.2
.include ../spice/cascode_bias.spice

* SUPPLY AND REFERENCE
* The quiet supply feeds 16 uA through a source whose output resistance is the 100 MOhm shunt.
vvdd vdd 0 {vdd}
vquiet quiet 0 {vdd}
iref quiet iref 16u
rshunt quiet iref 100meg

* BIAS
* The project's own bias block makes VBN and VBC. Its IBG sink is held at 0.5 V, where
* the hv cascode of the protection block keeps it.
xbias iref vbn vbc ibg vddf vdd 0 0 cascode_bias
vibg ibg 0 0.5

* CORE NODES
* Both core nodes sit at the full-scale CORE_OUT voltage of the whole DAC, 0.5 V. That is
* the least headroom the array gets, and it keeps the protection block out of the figure.
vcout core_out 0 0.5
vcdump core_dump 0 0.5

* SWITCH GATES
* The sweep steps these with alter, at VDD levels, each behind the output resistance of a driver.
vo18 osrc18 0 0
ro18 osrc18 swo18 1k
vd18 dsrc18 0 {vdd}
rd18 dsrc18 swd18 1k
vo17 osrc17 0 0
ro17 osrc17 swo17 1k
vd17 dsrc17 0 {vdd}
rd17 dsrc17 swd17 1k
vo16 osrc16 0 0
ro16 osrc16 swo16 1k
vd16 dsrc16 0 {vdd}
rd16 dsrc16 swd16 1k
vo15 osrc15 0 0
ro15 osrc15 swo15 1k
vd15 dsrc15 0 {vdd}
rd15 dsrc15 swd15 1k
vo14 osrc14 0 0
ro14 osrc14 swo14 1k
vd14 dsrc14 0 {vdd}
rd14 dsrc14 swd14 1k
vo13 osrc13 0 0
ro13 osrc13 swo13 1k
vd13 dsrc13 0 {vdd}
rd13 dsrc13 swd13 1k
vo12 osrc12 0 0
ro12 osrc12 swo12 1k
vd12 dsrc12 0 {vdd}
rd12 dsrc12 swd12 1k
vo11 osrc11 0 0
ro11 osrc11 swo11 1k
vd11 dsrc11 0 {vdd}
rd11 dsrc11 swd11 1k
vo10 osrc10 0 0
ro10 osrc10 swo10 1k
vd10 dsrc10 0 {vdd}
rd10 dsrc10 swd10 1k
vo9 osrc9 0 0
ro9 osrc9 swo9 1k
vd9 dsrc9 0 {vdd}
rd9 dsrc9 swd9 1k
vo8 osrc8 0 0
ro8 osrc8 swo8 1k
vd8 dsrc8 0 {vdd}
rd8 dsrc8 swd8 1k
vo7 osrc7 0 0
ro7 osrc7 swo7 1k
vd7 dsrc7 0 {vdd}
rd7 dsrc7 swd7 1k
vo6 osrc6 0 0
ro6 osrc6 swo6 1k
vd6 dsrc6 0 {vdd}
rd6 dsrc6 swd6 1k
vo5 osrc5 0 0
ro5 osrc5 swo5 1k
vd5 dsrc5 0 {vdd}
rd5 dsrc5 swd5 1k
vo4 osrc4 0 0
ro4 osrc4 swo4 1k
vd4 dsrc4 0 {vdd}
rd4 dsrc4 swd4 1k
vo3 osrc3 0 0
ro3 osrc3 swo3 1k
vd3 dsrc3 0 {vdd}
rd3 dsrc3 swd3 1k
vo2 osrc2 0 0
ro2 osrc2 swo2 1k
vd2 dsrc2 0 {vdd}
rd2 dsrc2 swd2 1k
vo1 osrc1 0 0
ro1 osrc1 swo1 1k
vd1 dsrc1 0 {vdd}
rd1 dsrc1 swd1 1k
vo0 osrc0 0 0
ro0 osrc0 swo0 1k
vd0 dsrc0 0 {vdd}
rd0 dsrc0 swd0 1k

* ARRAY
xdut core_out core_dump vbn vbc
+ swo18 swo17 swo16 swo15 swo14 swo13 swo12 swo11 swo10 swo9 swo8 swo7 swo6 swo5 swo4 swo3 swo2 swo1 swo0
+ swd18 swd17 swd16 swd15 swd14 swd13 swd12 swd11 swd10 swd9 swd8 swd7 swd6 swd5 swd4 swd3 swd2 swd1 swd0
+ 0 unit_array

.save i(vcout) v(vdd) v(vbn) v(vbc)

.control
set wr_singlescale
set wr_vecnames

* SWEEP STORAGE
let codes = 256
let code = vector(codes)
let iout_ua = vector(codes)
let vbn = vector(codes)
let vbc = vector(codes)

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
  let on = th gt 0
  let lv = vlogic*on
  alter vo4 dc = $&lv
  let lv = vlogic*(1 - on)
  alter vd4 dc = $&lv
  let on = th gt 1
  let lv = vlogic*on
  alter vo5 dc = $&lv
  let lv = vlogic*(1 - on)
  alter vd5 dc = $&lv
  let on = th gt 2
  let lv = vlogic*on
  alter vo6 dc = $&lv
  let lv = vlogic*(1 - on)
  alter vd6 dc = $&lv
  let on = th gt 3
  let lv = vlogic*on
  alter vo7 dc = $&lv
  let lv = vlogic*(1 - on)
  alter vd7 dc = $&lv
  let on = th gt 4
  let lv = vlogic*on
  alter vo8 dc = $&lv
  let lv = vlogic*(1 - on)
  alter vd8 dc = $&lv
  let on = th gt 5
  let lv = vlogic*on
  alter vo9 dc = $&lv
  let lv = vlogic*(1 - on)
  alter vd9 dc = $&lv
  let on = th gt 6
  let lv = vlogic*on
  alter vo10 dc = $&lv
  let lv = vlogic*(1 - on)
  alter vd10 dc = $&lv
  let on = th gt 7
  let lv = vlogic*on
  alter vo11 dc = $&lv
  let lv = vlogic*(1 - on)
  alter vd11 dc = $&lv
  let on = th gt 8
  let lv = vlogic*on
  alter vo12 dc = $&lv
  let lv = vlogic*(1 - on)
  alter vd12 dc = $&lv
  let on = th gt 9
  let lv = vlogic*on
  alter vo13 dc = $&lv
  let lv = vlogic*(1 - on)
  alter vd13 dc = $&lv
  let on = th gt 10
  let lv = vlogic*on
  alter vo14 dc = $&lv
  let lv = vlogic*(1 - on)
  alter vd14 dc = $&lv
  let on = th gt 11
  let lv = vlogic*on
  alter vo15 dc = $&lv
  let lv = vlogic*(1 - on)
  alter vd15 dc = $&lv
  let on = th gt 12
  let lv = vlogic*on
  alter vo16 dc = $&lv
  let lv = vlogic*(1 - on)
  alter vd16 dc = $&lv
  let on = th gt 13
  let lv = vlogic*on
  alter vo17 dc = $&lv
  let lv = vlogic*(1 - on)
  alter vd17 dc = $&lv
  let on = th gt 14
  let lv = vlogic*on
  alter vo18 dc = $&lv
  let lv = vlogic*(1 - on)
  alter vd18 dc = $&lv
  let on = floor(c/8) - 2*floor(c/16)
  let lv = vlogic*on
  alter vo3 dc = $&lv
  let lv = vlogic*(1 - on)
  alter vd3 dc = $&lv
  let on = floor(c/4) - 2*floor(c/8)
  let lv = vlogic*on
  alter vo2 dc = $&lv
  let lv = vlogic*(1 - on)
  alter vd2 dc = $&lv
  let on = floor(c/2) - 2*floor(c/4)
  let lv = vlogic*on
  alter vo1 dc = $&lv
  let lv = vlogic*(1 - on)
  alter vd1 dc = $&lv
  let on = c - 2*floor(c/2)
  let lv = vlogic*on
  alter vo0 dc = $&lv
  let lv = vlogic*(1 - on)
  alter vd0 dc = $&lv
  op
  let const.code[c] = c
  let const.iout_ua[c] = -i(vcout)*1e6
  let const.vbn[c] = v(vbn)
  let const.vbc[c] = v(vbc)
  setplot const
  destroy all
  let c = c + 1
end

* FIGURES
setplot const
setscale code
let fs = iout_ua[255]
echo "fs_ua = $&fs"
wrdata array_static.dat iout_ua vbn vbc
.endc
.end
