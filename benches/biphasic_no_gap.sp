sustain-sink biphasic pulse with no gap from rest in the second phase's polarity
.param vdd=1.2
.param vddh=3.3
.param ripple=0
.param tclk=500n
.include ../spice/dac_core.spice
.include $ROOT/benches/include/logic_io.spice
.include include/dynamic_rig.spice
.include include/save_nodes.spice

* ELECTRODE RETURN
.param vcm_return=1

* PULSE
* The DAC rests at code 0 in sink polarity. POL rises with the first source code at 1.5 us and
* falls with the first sink code at 11.5 us, and code 255 is presented for 20 clocks in each
* polarity with no clock at code 0 between them. The logic owes two clocks after each change,
* so the source phase loads from 2.75 us to 12.25 us and the sink phase from 13.75 us to
* 23.25 us, and code 0 loads at 23.75 us.
.param pol_on=1.5u
.param pol_off=11.5u
vcode7 code7_source 0 pwl(0 0 1.5u 0 1.501u {vdd} 21.5u {vdd} 21.501u 0)
rcode7 code7_source code7 1k
ccode7 code7 0 5f
rcode6 code7_source code6 1k
ccode6 code6 0 5f
rcode5 code7_source code5 1k
ccode5 code5 0 5f
rcode4 code7_source code4 1k
ccode4 code4 0 5f
rcode3 code7_source code3 1k
ccode3 code3 0 5f
rcode2 code7_source code2 1k
ccode2 code2 0 5f
rcode1 code7_source code1 1k
ccode1 code1 0 5f
rcode0 code7_source code0 1k
ccode0 code0 0 5f

.option klu
.tran 0.2n 26.5u 0 1n

.control
* The tran card runs once here. Quit ends the batch run before ngspice would start it again,
* which a co-simulation cannot survive.
run

* CHARGE
* The residual is the net charge through the electrode from before the source phase to 2.75 us
* after the sink phase, against the source phase's charge.
meas tran residual_charge integ i(vsense) from=1.5u to=26.5u
meas tran source_phase_charge integ i(vsense) from=2.75u to=12.75u
meas tran sink_phase_charge integ i(vsense) from=13.75u to=23.75u
let residual_pc = residual_charge*1e12
let source_pc = -source_phase_charge*1e12
let sink_pc = sink_phase_charge*1e12
let residual_percent = 100*abs(residual_charge)/abs(source_phase_charge)
echo "source_phase_charge_pc = $&source_pc"
echo "sink_phase_charge_pc = $&sink_pc"
echo "residual_charge_pc = $&residual_pc"
echo "residual_percent = $&residual_percent"
quit
.endc
.end
