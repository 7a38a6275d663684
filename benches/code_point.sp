sustain-sink operating point at one code
.param vdd=1.2
.param vddh=3.6
.param code=255
.param pol=0
.include ../spice/dac_core.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* REFERENCE CURRENT
vquiet quiet 0 {vdd}
iref quiet iref 16u
rshunt quiet iref 100meg

* DECODED CONTROLS
* Thermometer bits from the upper nibble, binary bits from the lower one.
vd18 dsrc18 0 {vdd*(floor(code/16) > 14)}
rd18 dsrc18 d18 1k
vd17 dsrc17 0 {vdd*(floor(code/16) > 13)}
rd17 dsrc17 d17 1k
vd16 dsrc16 0 {vdd*(floor(code/16) > 12)}
rd16 dsrc16 d16 1k
vd15 dsrc15 0 {vdd*(floor(code/16) > 11)}
rd15 dsrc15 d15 1k
vd14 dsrc14 0 {vdd*(floor(code/16) > 10)}
rd14 dsrc14 d14 1k
vd13 dsrc13 0 {vdd*(floor(code/16) > 9)}
rd13 dsrc13 d13 1k
vd12 dsrc12 0 {vdd*(floor(code/16) > 8)}
rd12 dsrc12 d12 1k
vd11 dsrc11 0 {vdd*(floor(code/16) > 7)}
rd11 dsrc11 d11 1k
vd10 dsrc10 0 {vdd*(floor(code/16) > 6)}
rd10 dsrc10 d10 1k
vd9 dsrc9 0 {vdd*(floor(code/16) > 5)}
rd9 dsrc9 d9 1k
vd8 dsrc8 0 {vdd*(floor(code/16) > 4)}
rd8 dsrc8 d8 1k
vd7 dsrc7 0 {vdd*(floor(code/16) > 3)}
rd7 dsrc7 d7 1k
vd6 dsrc6 0 {vdd*(floor(code/16) > 2)}
rd6 dsrc6 d6 1k
vd5 dsrc5 0 {vdd*(floor(code/16) > 1)}
rd5 dsrc5 d5 1k
vd4 dsrc4 0 {vdd*(floor(code/16) > 0)}
rd4 dsrc4 d4 1k
vd3 dsrc3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rd3 dsrc3 d3 1k
vd2 dsrc2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rd2 dsrc2 d2 1k
vd1 dsrc1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rd1 dsrc1 d1 1k
vd0 dsrc0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
rd0 dsrc0 d0 1k

* ELECTRODE SIDE
* At VDDH in sink polarity. A source cannot push current into VDDH, so in source polarity the
* electrode sits at VCM = (VDDH + 0.2 V)/2, as in the biphasic bench.
vout out 0 {pol ? (vddh+0.2)/2 : vddh}
vsense out iout 0

* POLARITY
vpol polsrc 0 {vdd*pol}
rpol polsrc pol 1k

* STANDBY
* Held low, as the logic's reset leaves it.
vstby stbysrc 0 0
rstby stbysrc stby 1k

* DEVICE UNDER TEST
xdut iout vddh vdd 0 iref
+ d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 pol stby dac_core

.control
op
let core_out = v(xdut.core_out)
let core_dump = v(xdut.core_dump)
let iout_ua = i(vsense)*1e6
echo "core_out_v = $&core_out"
echo "core_dump_v = $&core_dump"
let source_ua = -iout_ua
echo "iout_ua = $&iout_ua"
echo "source_ua = $&source_ua"
.endc
.end
