switch driver crossing
.param vdd=1.2

* SUPPLIES
vdd vdd 0 {vdd}
vddf_source vddf_supply 0 {vdd-0.03}
rvddf vddf_supply vddf 100

* INPUT
vin in_source 0 pulse(0 {vdd} 2n 100p 100p 5n 20n)
rin in_source a 1k
xbuf d a vdd 0 sg13g2_buf_2

* DRIVER
xdriver d swo swd vddf 0 switch_driver

* SWITCH PAIR LOAD
* The unary cell's switch pair as drawn in the array, steering 16 uA between core nodes held at
* their full-scale level, with the gate wires that dac_core gives each line.
vcore_out core_out 0 0.5
vcore_dump core_dump 0 0.5
xswitch_out core_out swo switch_node 0 sg13_lv_nmos w=4u l=0.13u ng=1
xswitch_dump core_dump swd switch_node 0 sg13_lv_nmos w=4u l=0.13u ng=1
icell switch_node 0 16u
cswitch_node switch_node 0 8f
cwire_out swo 0 6f
cwire_dump swd 0 6f

* MEASUREMENTS
.meas tran t_d_rise when v(d)='vdd/2' rise=1
.meas tran t_d_fall when v(d)='vdd/2' fall=1
.meas tran t_cross_rise when v(swo)=v(swd) rise=1
.meas tran t_cross_fall when v(swo)=v(swd) fall=1
.meas tran crossing_rise_v find v(swo) when v(swo)=v(swd) rise=1
.meas tran crossing_fall_v find v(swo) when v(swo)=v(swd) fall=1
.meas tran delay_rise_ns param='(t_cross_rise-t_d_rise)*1e9'
.meas tran delay_fall_ns param='(t_cross_fall-t_d_fall)*1e9'
.meas tran gate_max_low min par('max(v(swo),v(swd))')
* The figure rests on both crossings, so that a driver which never switches gives no value
* rather than its idle gate level. ngspice prints a failed measure and every one built on it
* as failed, and signoff then gives the run no value.
.meas tran min_gate_max_v param='gate_max_low + 0*(t_cross_rise + t_cross_fall)'
.meas tran switch_node_min_v min v(switch_node) from=1n to=12n
.meas tran vddf_charge integ i(vddf_source) from=1n to=12n
.meas tran vddf_charge_pc param='-vddf_charge*1e12'

* ANALYSIS
.control
set num_threads=1
.endc

.tran 2p 12n

.end
