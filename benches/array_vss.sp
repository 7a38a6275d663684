unit_array VSS return at full scale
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
* Code 255, every output switch on, each gate behind the output resistance of a driver.
vo18 osrc18 0 {vdd}
ro18 osrc18 swo18 1k
vd18 dsrc18 0 0
rd18 dsrc18 swd18 1k
vo17 osrc17 0 {vdd}
ro17 osrc17 swo17 1k
vd17 dsrc17 0 0
rd17 dsrc17 swd17 1k
vo16 osrc16 0 {vdd}
ro16 osrc16 swo16 1k
vd16 dsrc16 0 0
rd16 dsrc16 swd16 1k
vo15 osrc15 0 {vdd}
ro15 osrc15 swo15 1k
vd15 dsrc15 0 0
rd15 dsrc15 swd15 1k
vo14 osrc14 0 {vdd}
ro14 osrc14 swo14 1k
vd14 dsrc14 0 0
rd14 dsrc14 swd14 1k
vo13 osrc13 0 {vdd}
ro13 osrc13 swo13 1k
vd13 dsrc13 0 0
rd13 dsrc13 swd13 1k
vo12 osrc12 0 {vdd}
ro12 osrc12 swo12 1k
vd12 dsrc12 0 0
rd12 dsrc12 swd12 1k
vo11 osrc11 0 {vdd}
ro11 osrc11 swo11 1k
vd11 dsrc11 0 0
rd11 dsrc11 swd11 1k
vo10 osrc10 0 {vdd}
ro10 osrc10 swo10 1k
vd10 dsrc10 0 0
rd10 dsrc10 swd10 1k
vo9 osrc9 0 {vdd}
ro9 osrc9 swo9 1k
vd9 dsrc9 0 0
rd9 dsrc9 swd9 1k
vo8 osrc8 0 {vdd}
ro8 osrc8 swo8 1k
vd8 dsrc8 0 0
rd8 dsrc8 swd8 1k
vo7 osrc7 0 {vdd}
ro7 osrc7 swo7 1k
vd7 dsrc7 0 0
rd7 dsrc7 swd7 1k
vo6 osrc6 0 {vdd}
ro6 osrc6 swo6 1k
vd6 dsrc6 0 0
rd6 dsrc6 swd6 1k
vo5 osrc5 0 {vdd}
ro5 osrc5 swo5 1k
vd5 dsrc5 0 0
rd5 dsrc5 swd5 1k
vo4 osrc4 0 {vdd}
ro4 osrc4 swo4 1k
vd4 dsrc4 0 0
rd4 dsrc4 swd4 1k
vo3 osrc3 0 {vdd}
ro3 osrc3 swo3 1k
vd3 dsrc3 0 0
rd3 dsrc3 swd3 1k
vo2 osrc2 0 {vdd}
ro2 osrc2 swo2 1k
vd2 dsrc2 0 0
rd2 dsrc2 swd2 1k
vo1 osrc1 0 {vdd}
ro1 osrc1 swo1 1k
vd1 dsrc1 0 0
rd1 dsrc1 swd1 1k
vo0 osrc0 0 {vdd}
ro0 osrc0 swo0 1k
vd0 dsrc0 0 0
rd0 dsrc0 swd0 1k

* ARRAY
xdut core_out core_dump vbn vbc
+ swo18 swo17 swo16 swo15 swo14 swo13 swo12 swo11 swo10 swo9 swo8 swo7 swo6 swo5 swo4 swo3 swo2 swo1 swo0
+ swd18 swd17 swd16 swd15 swd14 swd13 swd12 swd11 swd10 swd9 swd8 swd7 swd6 swd5 swd4 swd3 swd2 swd1 swd0
+ 0 unit_array

.control
op
let fs = -i(vcout)*1e6
echo "fs_ua = $&fs"

* Every piece of the extracted VSS net is a node of its own, so the whole operating point
* goes to a file and the script takes the highest piece.
print all > array_vss_nodes.txt
.endc
.end
