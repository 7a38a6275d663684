sustain-sink output current noise at codes 128 and 255
.param vdd=1.2
.param vddh=3.3
.include ../spice/dac_core.spice
.include include/static_rig.spice
.include include/static_controls.spice

* ELECTRODE SIDE
* IOUT is held at VDDH through the sense source, and hsense turns the sense current into
* a voltage of 1 V per A for .noise. The ac 1 on vout is only the input source that .noise
* must name. The figures are the output noise, which does not depend on it.
vout out 0 dc {vddh} ac 1
vsense out iout 0
hsense sense 0 vsense 1

* SOLVER
* KLU breaks .noise in this ngspice, so the deck names the sparse solver.
.option sparse

.control
set wr_singlescale
set wr_vecnames

* The switches stay static at each code. ngspice has no periodic noise analysis, so these
* figures are an estimate from .noise of the settled DAC and leave out the noise that the
* clocked switching folds down.

* LOGIC LEVEL
let vlogic = @vvdd[dc]

* CODE 128
* Eight unary cells, the binary cells off.
alter vd4 dc = $&vlogic
alter vd5 dc = $&vlogic
alter vd6 dc = $&vlogic
alter vd7 dc = $&vlogic
alter vd8 dc = $&vlogic
alter vd9 dc = $&vlogic
alter vd10 dc = $&vlogic
alter vd11 dc = $&vlogic
op
let iout_ua = i(vsense)*1e6
echo "mid_iout_ua = $&iout_ua"
noise v(sense) vout dec 10 10 1meg
setplot noise1
wrdata noise_mid.dat onoise_spectrum
setplot const
destroy all

* CODE 255
alter vd12 dc = $&vlogic
alter vd13 dc = $&vlogic
alter vd14 dc = $&vlogic
alter vd15 dc = $&vlogic
alter vd16 dc = $&vlogic
alter vd17 dc = $&vlogic
alter vd18 dc = $&vlogic
alter vd3 dc = $&vlogic
alter vd2 dc = $&vlogic
alter vd1 dc = $&vlogic
alter vd0 dc = $&vlogic
op
let iout_ua = i(vsense)*1e6
echo "full_iout_ua = $&iout_ua"
noise v(sense) vout dec 10 10 1meg
setplot noise1
wrdata noise_full.dat onoise_spectrum
.endc
.end
