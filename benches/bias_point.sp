cascode_bias alone, operating point at the 16 uA reference
.param vdd=1.2
.include ../spice/cascode_bias.spice

* SUPPLY
* VDD reaches the filter through 1 Ohm of supply wiring.
vsupply supply 0 {vdd}
rsupply supply vdd 1

* REFERENCE
* A quiet supply feeds 16 uA through a source whose output resistance is the 100 MOhm shunt.
vquiet quiet 0 {vdd}
iref quiet iref 16u
rshunt quiet iref 100meg

* IBG
* The hv cascode of the protection block holds this drain at 0.33 V in the whole DAC at
* typical (ibg_drain, read from core_node.ibg_max_v).
vibg ibg 0 0.33

* ARRAY LOAD
* The gates of the 69 active unit sources on VBN (0.58 pF each at typical) and of the 19
* cascodes on VBC. They matter only for transients and leave the operating point alone.
cvbn vbn 0 40p
cvbc vbc 0 1.6p

* DEVICE UNDER TEST
xbias iref vbn vbc ibg vddf vdd 0 0 cascode_bias

.control
op

* FIGURES
let ibg_ua = -i(vibg)*1e6
let vbc_vbn_v = v(vbc) - v(vbn)
let vbn_v = v(vbn)
let vbc_v = v(vbc)
let vddf_v = v(vddf)
echo "ibg_ua = $&ibg_ua"
echo "vbc_vbn_v = $&vbc_vbn_v"
echo "vbn_v = $&vbn_v"
echo "vbc_v = $&vbc_v"
echo "vddf_v = $&vddf_v"
.endc
.end
