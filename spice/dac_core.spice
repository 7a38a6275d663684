.subckt dac_core IOUT VDDH VDD VSS IREF
+ D18 D17 D16 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 POL STBY

* BIAS
xbias IREF VBN VBC IBG VDDF VDD VSS STBY cascode_bias

* ARRAY
xarray CORE_OUT CORE_DUMP VBN VBC
+ SWO18 SWO17 SWO16 SWO15 SWO14 SWO13 SWO12 SWO11 SWO10 SWO9 SWO8 SWO7 SWO6 SWO5 SWO4 SWO3 SWO2 SWO1 SWO0
+ SWD18 SWD17 SWD16 SWD15 SWD14 SWD13 SWD12 SWD11 SWD10 SWD9 SWD8 SWD7 SWD6 SWD5 SWD4 SWD3 SWD2 SWD1 SWD0
+ VSS unit_array

* OUTPUT AND DUMP PROTECTION
xprot IOUT VDDH CORE_OUT CORE_DUMP VBN IBG VDD VDDF VSS VGO VGH protection

* POLARITY
* VGH reaches the output cascode in sink polarity and the source stack's cascode in source
* polarity. The other gate sits at VSS.
xpol POL VGH VGO VGR VDD VSS polarity

* SOURCE PATH
* In source polarity the array's current leaves CORE_OUT through the source stack, and the
* PMOS mirror on VDDH returns it to IOUT.
xsrc IOUT CORE_OUT VGR VDDH VSS source_mirror

* SWITCH DRIVERS
xdrv18 D18 SWO18 SWD18 VDDF VSS switch_driver
xdrv17 D17 SWO17 SWD17 VDDF VSS switch_driver
xdrv16 D16 SWO16 SWD16 VDDF VSS switch_driver
xdrv15 D15 SWO15 SWD15 VDDF VSS switch_driver
xdrv14 D14 SWO14 SWD14 VDDF VSS switch_driver
xdrv13 D13 SWO13 SWD13 VDDF VSS switch_driver
xdrv12 D12 SWO12 SWD12 VDDF VSS switch_driver
xdrv11 D11 SWO11 SWD11 VDDF VSS switch_driver
xdrv10 D10 SWO10 SWD10 VDDF VSS switch_driver
xdrv9 D9 SWO9 SWD9 VDDF VSS switch_driver
xdrv8 D8 SWO8 SWD8 VDDF VSS switch_driver
xdrv7 D7 SWO7 SWD7 VDDF VSS switch_driver
xdrv6 D6 SWO6 SWD6 VDDF VSS switch_driver
xdrv5 D5 SWO5 SWD5 VDDF VSS switch_driver
xdrv4 D4 SWO4 SWD4 VDDF VSS switch_driver
xdrv3 D3 SWO3 SWD3 VDDF VSS switch_driver
xdrv2 D2 SWO2 SWD2 VDDF VSS switch_driver
xdrv1 D1 SWO1 SWD1 VDDF VSS switch_driver
xdrv0 D0 SWO0 SWD0 VDDF VSS switch_driver

* GATE WIRES
* Each switch gate line runs about 100 um from its driver into the array. No drawn cell holds
* these top-level lines, so their estimate stays while the drivers and the array run extracted.
cwo18 SWO18 VSS 6f
cwd18 SWD18 VSS 6f
cwo17 SWO17 VSS 6f
cwd17 SWD17 VSS 6f
cwo16 SWO16 VSS 6f
cwd16 SWD16 VSS 6f
cwo15 SWO15 VSS 6f
cwd15 SWD15 VSS 6f
cwo14 SWO14 VSS 6f
cwd14 SWD14 VSS 6f
cwo13 SWO13 VSS 6f
cwd13 SWD13 VSS 6f
cwo12 SWO12 VSS 6f
cwd12 SWD12 VSS 6f
cwo11 SWO11 VSS 6f
cwd11 SWD11 VSS 6f
cwo10 SWO10 VSS 6f
cwd10 SWD10 VSS 6f
cwo9 SWO9 VSS 6f
cwd9 SWD9 VSS 6f
cwo8 SWO8 VSS 6f
cwd8 SWD8 VSS 6f
cwo7 SWO7 VSS 6f
cwd7 SWD7 VSS 6f
cwo6 SWO6 VSS 6f
cwd6 SWD6 VSS 6f
cwo5 SWO5 VSS 6f
cwd5 SWD5 VSS 6f
cwo4 SWO4 VSS 6f
cwd4 SWD4 VSS 6f
cwo3 SWO3 VSS 6f
cwd3 SWD3 VSS 6f
cwo2 SWO2 VSS 6f
cwd2 SWD2 VSS 6f
cwo1 SWO1 VSS 6f
cwd1 SWD1 VSS 6f
cwo0 SWO0 VSS 6f
cwd0 SWD0 VSS 6f
.ends dac_core
