sustain-sink protection block alone, core nodes from zero to full-scale current
.param vdd=1.2
.param vddh=3.6
.include ../spice/cascode_bias.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* BIAS
* A quiet supply feeds 16 uA through a source whose output resistance is the 100 MOhm shunt.
* The bias block's filter has both ends on VDD, so VDDF equals VDD here.
vquiet quiet 0 {vdd}
iref quiet iref 16u
rshunt quiet iref 100meg
xbias iref vbn vbc ibg vdd vdd 0 0 cascode_bias

* ELECTRODE SIDE
* IOUT is held at VDDH, where the low-current climb of CORE_OUT is largest.
vout iout 0 {vddh}

* DEVICE UNDER TEST
xprot iout vddh core_out core_dump vbn ibg vdd vdd 0 vgh vgh protection

* ARRAY LOAD
* The array sinks the output current at CORE_OUT and the rest of full scale at CORE_DUMP.
iload core_out 0 0
idump core_dump 0 255u

.control
set wr_singlescale
set wr_vecnames

* SWEEP STORAGE
let steps = 256
let load_ua = vector(steps)
let iout = vector(steps)
let vddh = vector(steps)
let vdd = vector(steps)
let vddf = vector(steps)
let core_out = vector(steps)
let core_dump = vector(steps)
let mid = vector(steps)
let dmid = vector(steps)
let vgh = vector(steps)
let vgo = vector(steps)
let vsh = vector(steps)
let vpm = vector(steps)
let vpc = vector(steps)
let pc = vector(steps)
let ibm = vector(steps)
let ibg = vector(steps)
let hr = vector(steps)
let vbn = vector(steps)
let vbc = vector(steps)
let iout_top = 0
let iout_bottom = 0

* LOAD SWEEP
let n = 0
while n < steps
  let out = n*1e-6
  let rest = (255 - n)*1e-6
  alter iload dc = $&out
  alter idump dc = $&rest
  op
  let const.load_ua[n] = n
  let const.iout[n] = v(iout)
  let const.vddh[n] = v(vddh)
  let const.vdd[n] = v(vdd)
  let const.vddf[n] = v(vdd)
  let const.core_out[n] = v(core_out)
  let const.core_dump[n] = v(core_dump)
  let const.mid[n] = v(xprot.mid)
  let const.dmid[n] = v(xprot.dmid)
  let const.vgh[n] = v(vgh)
  let const.vgo[n] = v(vgh)
  let const.vsh[n] = v(xprot.vsh)
  let const.vpm[n] = v(xprot.vpm)
  let const.vpc[n] = v(xprot.vpc)
  let const.pc[n] = v(xprot.pc)
  let const.ibm[n] = v(xprot.ibm)
  let const.ibg[n] = v(ibg)
  let const.hr[n] = v(xprot.hr)
  let const.vbn[n] = v(vbn)
  let const.vbc[n] = v(vbc)
  setplot const
  destroy all
  let n = n + 1
end

* FIGURES
setplot const
setscale load_ua
let out_worst = vecmax(core_out)
let dump_worst = vecmax(core_dump)
let worst = out_worst*(out_worst ge dump_worst) + dump_worst*(dump_worst gt out_worst)
echo "vcore_max_v = $&worst"
echo "vcore_out_max_v = $&out_worst"
echo "vcore_dump_max_v = $&dump_worst"
let out_full = core_out[255]
echo "vcore_out_fs_v = $&out_full"
let vgh_bias = vgh[0]
echo "vgh_v = $&vgh_bias"
wrdata protection_core.dat iout vddh vdd vddf core_out core_dump mid dmid vgh vgo vsh vpm vpc pc ibm ibg hr vbn vbc

* STACK IONISATION
* With the full-scale load fixed, any IOUT current that grows as IOUT rises from 1.2 V to VDDH
* leaves through the substrate. The drawn devices carry no probe names, so the stack's
* impact-ionisation current is read as that difference.
alter iload dc = 255u
alter idump dc = 0
op
let const.iout_top[0] = -i(vout)
setplot const
destroy all
alter vout dc = 1.2
op
let const.iout_bottom[0] = -i(vout)
setplot const
let substrate_ua = (iout_top - iout_bottom)*1e6
echo "ionisation_ua = $&substrate_ua"
.endc
.end
