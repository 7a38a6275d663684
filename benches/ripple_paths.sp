sustain-sink output current ripple by supply path
.param vdd=1.2
.param vddh=3.3
.param ripple=50m
.include include/dac_core_split.spice

* SUPPLIES
* The bias block, the protection block and the logic levels each get their own core supply.
* All three carry the 50 mV ripple as their AC magnitude, and the sweep below leaves it on
* one path at a time and zeroes the others. An AC run at 1 MHz serves in place of a transient,
* because the switches are static at each code and 50 mV moves no operating point far.
vbias vdd_bias 0 dc {vdd} ac {ripple}
vprotection vdd_protection 0 dc {vdd} ac {ripple}
vlogic logic 0 dc {vdd} ac {ripple}
vvddh vddh 0 {vddh}

* REFERENCE CURRENT
vquiet quiet 0 {vdd}
iref quiet iref 16u
rshunt quiet iref 100meg

* DECODED CONTROLS
* A set control follows the logic supply with gain 1, as a buffer's high output follows VDD,
* and a clear one sits at VSS. The sweep sets the gains with alter.
ed18 dsrc18 0 logic 0 0
rd18 dsrc18 d18 1k
ed17 dsrc17 0 logic 0 0
rd17 dsrc17 d17 1k
ed16 dsrc16 0 logic 0 0
rd16 dsrc16 d16 1k
ed15 dsrc15 0 logic 0 0
rd15 dsrc15 d15 1k
ed14 dsrc14 0 logic 0 0
rd14 dsrc14 d14 1k
ed13 dsrc13 0 logic 0 0
rd13 dsrc13 d13 1k
ed12 dsrc12 0 logic 0 0
rd12 dsrc12 d12 1k
ed11 dsrc11 0 logic 0 0
rd11 dsrc11 d11 1k
ed10 dsrc10 0 logic 0 0
rd10 dsrc10 d10 1k
ed9 dsrc9 0 logic 0 0
rd9 dsrc9 d9 1k
ed8 dsrc8 0 logic 0 0
rd8 dsrc8 d8 1k
ed7 dsrc7 0 logic 0 0
rd7 dsrc7 d7 1k
ed6 dsrc6 0 logic 0 0
rd6 dsrc6 d6 1k
ed5 dsrc5 0 logic 0 0
rd5 dsrc5 d5 1k
ed4 dsrc4 0 logic 0 0
rd4 dsrc4 d4 1k
ed3 dsrc3 0 logic 0 0
rd3 dsrc3 d3 1k
ed2 dsrc2 0 logic 0 0
rd2 dsrc2 d2 1k
ed1 dsrc1 0 logic 0 0
rd1 dsrc1 d1 1k
ed0 dsrc0 0 logic 0 0
rd0 dsrc0 d0 1k

* ELECTRODE
* The 100 nF is replaced by a source at VDDH. Its 1.6 Ohm at 1 MHz is negligible beside the
* 1 kOhm, and the operating point then needs no initial condition.
cpad iout 0 5p
vsense tissue iout 0
relectrode tissue electrode 1k
velectrode electrode 0 {vddh}

* POLARITY
* Sink, as the logic's level, through the same 1 kOhm as the controls.
vpol polsrc 0 0
rpol polsrc pol 1k

* DEVICE UNDER TEST
xdut iout vddh vdd_bias vdd_protection 0 iref
+ d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 pol stby dac_core_split

.control
set wr_singlescale
set wr_vecnames

* RESULT STORAGE
let codes = 2
let code = vector(codes)
let iout_ua = vector(codes)
let bias_ua = vector(codes)
let protection_ua = vector(codes)
let logic_ua = vector(codes)
let all_ua = vector(codes)
let amplitude = 0
let code[0] = 128
let code[1] = 255

* CODE SWEEP
let k = 0
while k < codes
  let c = code[k]
  let th = floor(c/16)
  let gain = th gt 0
  alter ed4 gain = $&gain
  let gain = th gt 1
  alter ed5 gain = $&gain
  let gain = th gt 2
  alter ed6 gain = $&gain
  let gain = th gt 3
  alter ed7 gain = $&gain
  let gain = th gt 4
  alter ed8 gain = $&gain
  let gain = th gt 5
  alter ed9 gain = $&gain
  let gain = th gt 6
  alter ed10 gain = $&gain
  let gain = th gt 7
  alter ed11 gain = $&gain
  let gain = th gt 8
  alter ed12 gain = $&gain
  let gain = th gt 9
  alter ed13 gain = $&gain
  let gain = th gt 10
  alter ed14 gain = $&gain
  let gain = th gt 11
  alter ed15 gain = $&gain
  let gain = th gt 12
  alter ed16 gain = $&gain
  let gain = th gt 13
  alter ed17 gain = $&gain
  let gain = th gt 14
  alter ed18 gain = $&gain
  let gain = floor(c/8) - 2*floor(c/16)
  alter ed3 gain = $&gain
  let gain = floor(c/4) - 2*floor(c/8)
  alter ed2 gain = $&gain
  let gain = floor(c/2) - 2*floor(c/4)
  alter ed1 gain = $&gain
  let gain = c - 2*floor(c/2)
  alter ed0 gain = $&gain

  * OPERATING POINT
  op
  let const.iout_ua[k] = i(vsense)*1e6
  let const.amplitude[0] = @vbias[acmag]
  setplot const
  destroy all

  * BIAS PATH
  alter vbias acmag = $&amplitude
  alter vprotection acmag = 0
  alter vlogic acmag = 0
  ac lin 1 1meg 1meg
  let const.bias_ua[k] = mag(i(vsense))*1e6
  setplot const
  destroy all

  * PROTECTION PATH
  alter vbias acmag = 0
  alter vprotection acmag = $&amplitude
  ac lin 1 1meg 1meg
  let const.protection_ua[k] = mag(i(vsense))*1e6
  setplot const
  destroy all

  * LOGIC PATH
  alter vprotection acmag = 0
  alter vlogic acmag = $&amplitude
  ac lin 1 1meg 1meg
  let const.logic_ua[k] = mag(i(vsense))*1e6
  setplot const
  destroy all

  * ALL PATHS
  alter vbias acmag = $&amplitude
  alter vprotection acmag = $&amplitude
  ac lin 1 1meg 1meg
  let const.all_ua[k] = mag(i(vsense))*1e6
  setplot const
  destroy all

  let k = k + 1
end

* FIGURES
* 1 LSB is 1 uA, so each magnitude in uA is also the figure in LSB.
setplot const
setscale code
let figure = bias_ua[0]
echo "mid_bias_lsb = $&figure"
let figure = protection_ua[0]
echo "mid_protection_lsb = $&figure"
let figure = logic_ua[0]
echo "mid_logic_lsb = $&figure"
let figure = all_ua[0]
echo "mid_all_lsb = $&figure"
let figure = bias_ua[1]
echo "full_bias_lsb = $&figure"
let figure = protection_ua[1]
echo "full_protection_lsb = $&figure"
let figure = logic_ua[1]
echo "full_logic_lsb = $&figure"
let figure = all_ua[1]
echo "full_all_lsb = $&figure"
let figure = iout_ua[0]
echo "mid_iout_ua = $&figure"
let figure = iout_ua[1]
echo "full_iout_ua = $&figure"
wrdata ripple_paths.dat iout_ua bias_ua protection_ua logic_ua all_ua
.endc
.end
