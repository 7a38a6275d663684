cascode_bias wake from standby into the unit array at code 255
.param vdd=1.2
.include ../spice/cascode_bias.spice
.include $ROOT/spice/unit_array.spice

* TIMING
* Standby from 0.1 us to 2.1 us. The control block reads the wake from 2.1 us and takes the
* final current at 7.1 us.
.param t_enter=0.1u t_wake=2.1u

* SUPPLY
* VDD reaches the block through 1 Ohm of supply wiring. The AC figure is the 50 mV ripple.
vsupply supply 0 dc {vdd} ac 0.05
rsupply supply vdd 1

* REFERENCE
* The external generator is gated by STBY. It keeps its 100 MOhm shunt when off.
vquiet quiet 0 {vdd}
iref quiet iref dc 16u pulse(16u 0 {t_enter} 100p 100p {t_wake-t_enter} 1)
rshunt quiet iref 100meg

* STANDBY
* The logic's registered output, behind the 1 kOhm of a driver.
vstby stbysrc 0 dc 0 pulse(0 {vdd} {t_enter} 100p 100p {t_wake-t_enter} 1)
rstby stbysrc stby 1k

* IBG
* The hv cascode of the protection block holds this drain near 0.4 V.
vibg ibg 0 0.4

* CORE NODES
* Both core nodes sit at 0.5 V, the full-scale CORE_OUT voltage of the whole DAC.
vcout core_out 0 0.5
vcdump core_dump 0 0.5

* SWITCH GATES
* Code 255: every output switch on, every dump switch off, each behind 1 kOhm.
vswo swosrc 0 {vdd}
vswd swdsrc 0 0
ro18 swosrc swo18 1k
ro17 swosrc swo17 1k
ro16 swosrc swo16 1k
ro15 swosrc swo15 1k
ro14 swosrc swo14 1k
ro13 swosrc swo13 1k
ro12 swosrc swo12 1k
ro11 swosrc swo11 1k
ro10 swosrc swo10 1k
ro9 swosrc swo9 1k
ro8 swosrc swo8 1k
ro7 swosrc swo7 1k
ro6 swosrc swo6 1k
ro5 swosrc swo5 1k
ro4 swosrc swo4 1k
ro3 swosrc swo3 1k
ro2 swosrc swo2 1k
ro1 swosrc swo1 1k
ro0 swosrc swo0 1k
rd18 swdsrc swd18 1k
rd17 swdsrc swd17 1k
rd16 swdsrc swd16 1k
rd15 swdsrc swd15 1k
rd14 swdsrc swd14 1k
rd13 swdsrc swd13 1k
rd12 swdsrc swd12 1k
rd11 swdsrc swd11 1k
rd10 swdsrc swd10 1k
rd9 swdsrc swd9 1k
rd8 swdsrc swd8 1k
rd7 swdsrc swd7 1k
rd6 swdsrc swd6 1k
rd5 swdsrc swd5 1k
rd4 swdsrc swd4 1k
rd3 swdsrc swd3 1k
rd2 swdsrc swd2 1k
rd1 swdsrc swd1 1k
rd0 swdsrc swd0 1k

* DEVICES UNDER TEST
xbias iref vbn vbc ibg vddf vdd 0 stby cascode_bias
xarray core_out core_dump vbn vbc
+ swo18 swo17 swo16 swo15 swo14 swo13 swo12 swo11 swo10 swo9 swo8 swo7 swo6 swo5 swo4 swo3 swo2 swo1 swo0
+ swd18 swd17 swd16 swd15 swd14 swd13 swd12 swd11 swd10 swd9 swd8 swd7 swd6 swd5 swd4 swd3 swd2 swd1 swd0
+ 0 unit_array

.control
* NORMAL OPERATION
op
let iout_op_ua = -i(vcout)*1e6
let vbn_op_v = v(vbn)
let vbc_vbn_v = v(vbc) - v(vbn)
let ibg_op_ua = -i(vibg)*1e6
let vdd_v = v(supply)
set vdd_supply = $&vdd_v
echo "iout_op_ua = $&iout_op_ua"
echo "vbn_op_v = $&vbn_op_v"
echo "vbc_vbn_v = $&vbc_vbn_v"
echo "ibg_op_ua = $&ibg_op_ua"

* VDD RIPPLE
* 50 mV at 1 MHz on VDD, read as array current in LSB (1 uA) and as VBN.
ac lin 1 1meg 1meg
let ripple_lsb = mag(i(vcout))*1e6
let ripple_vbn_uv = mag(v(vbn))*1e6
echo "ripple_lsb = $&ripple_lsb"
echo "ripple_vbn_uv = $&ripple_vbn_uv"

* STANDBY AND WAKE
* The final current is the last sample, 5 us after STBY falls.
tran 1n 7.1u 0 2n
let iout = -i(vcout)
let final = iout[length(iout)-1]
let err = abs(iout - final)
let ibg = -i(vibg)
meas tran t_last when err=0.5u cross=last
meas tran vbn_final find v(vbn) at=7.1u
meas tran vbn_peak max v(vbn) from=2.1u to=7.1u
meas tran ibg_max max ibg from=2.1u to=7.1u
meas tran iref_max max v(iref) from=2.1u to=7.1u
let wake_ns = (t_last - 2.1u)*1e9
let iout_final_ua = final*1e6
let vbn_over_mv = (vbn_peak - vbn_final)*1e3
let ibg_peak_ua = ibg_max*1e6
echo "wake_ns = $&wake_ns"
echo "iout_final_ua = $&iout_final_ua"
echo "vbn_over_mv = $&vbn_over_mv"
echo "ibg_peak_ua = $&ibg_peak_ua"
echo "iref_peak_v = $&iref_max"

* STANDBY CURRENT
* Operating points in standby. The quiet supply of the reference counts at VDD.
alter vstby dc = $vdd_supply
alter iref dc = 0
op
let stby_off_ua = (-i(vsupply) - i(vquiet))*1e6
echo "stby_off_ua = $&stby_off_ua"
alter iref dc = 16u
op
let stby_on_ua = (-i(vsupply) - i(vquiet))*1e6
let stby_on_uw = stby_on_ua*$vdd_supply
let stby_on_vbn_mv = v(vbn)*1e3
echo "stby_on_ua = $&stby_on_ua"
echo "stby_on_uw = $&stby_on_uw"
echo "stby_on_vbn_mv = $&stby_on_vbn_mv"
.endc
.end
