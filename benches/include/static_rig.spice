* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* REFERENCE CURRENT
* A quiet supply feeds 16 uA through a source whose output resistance is the 100 MOhm shunt.
vquiet quiet 0 {vdd}
iref quiet iref 16u
rshunt quiet iref 100meg

* DECODED CONTROLS
* Each control reaches the DUT behind the output resistance of a buffer. The sources that set
* its level, at the logic's levels, are in the bench or in static_controls.spice.
rd18 dsrc18 d18 1k
rd17 dsrc17 d17 1k
rd16 dsrc16 d16 1k
rd15 dsrc15 d15 1k
rd14 dsrc14 d14 1k
rd13 dsrc13 d13 1k
rd12 dsrc12 d12 1k
rd11 dsrc11 d11 1k
rd10 dsrc10 d10 1k
rd9 dsrc9 d9 1k
rd8 dsrc8 d8 1k
rd7 dsrc7 d7 1k
rd6 dsrc6 d6 1k
rd5 dsrc5 d5 1k
rd4 dsrc4 d4 1k
rd3 dsrc3 d3 1k
rd2 dsrc2 d2 1k
rd1 dsrc1 d1 1k
rd0 dsrc0 d0 1k

* POLARITY
* Sink unless the bench sets pol or alters the source.
.param pol=0
vpol polsrc 0 {vdd*pol}
rpol polsrc pol 1k

* STANDBY
* Awake unless the bench sets stby.
.param stby=0
vstby stbysrc 0 {vdd*stby}
rstby stbysrc stby 1k

* DEVICE UNDER TEST
xdut iout vddh vdd 0 iref
+ d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 pol stby dac_core
