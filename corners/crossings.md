# Crossing runs

Written by `make corners` (corners/table.py) from the `signoff sim` runs of corners/sustain_sink.toml, corners/unit_array.toml and corners/protection.toml. A figure is the largest magnitude over the row's VDDH or temperature points at that corner. The second table of each section is signoff's own, with the limits and verdicts.

## sustain_sink

| row | unit | ss_hot | ff_hot_low | ff_cold_low | sf_hot | fs_hot | ff_passive_wcs | ss_passive_bcs |
|---|---|---|---|---|---|---|---|---|
| core_node | V | 0.8387 | 0.7543 | 0.6761 | 0.8166 | 0.7789 | 0.7745 | 0.7503 |
| zero_code_current | uA | 0.273 | 0.2947 | 0.2947 | 0.2784 | 0.2882 | 0.2936 | 0.2756 |
| compliance | LSB | 0.01558 | 0.01836 | 0.01755 | 0.01715 | 0.01683 | 0.01619 | 0.01907 |
| settling | ns | 34.23 | 33.51 | 33.24 | 33.85 | 33.7 | 33.35 | 34.24 |
| core_node_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| zero_code_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| compliance_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| settle_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| powerup_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| core_node_hv_rating | V | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 |
| zero_code_hv_rating | V | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 |
| compliance_hv_rating | V | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 |
| settle_hv_rating | V | 2.706 | 2.706 | 2.255 | 2.706 | 2.706 | 2.704 | 2.256 |
| powerup_hv_rating | V | 2.759 | 2.707 | 2.701 | 2.729 | 2.729 | 2.761 | 2.727 |
| powerup_edge_hv_rating | V | 2.759 | 2.7 | 2.701 | 2.729 | 2.729 | 2.761 | 2.727 |
| core_node_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| zero_code_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| compliance_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| settle_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| powerup_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ibg_drain | V | 0.2188 | 0.2961 | 0.2594 | 0.237 | 0.2772 | 0.4822 | 0.178 |
| settle_iout_floor | V | 3.336 | 3.335 | 2.737 | 3.336 | 3.335 | 3.334 | 2.737 |
| settle_full_scale | uA | 254.6 | 255.8 | 254.3 | 254.7 | 255.6 | 256.7 | 253.9 |
| settle_core_peak | V | 0.879 | 0.7995 | 0.7221 | 0.8615 | 0.8192 | 0.8189 | 0.7964 |
| settle_dump_peak | V | 0.7501 | 0.6687 | 0.6098 | 0.7288 | 0.6926 | 0.6889 | 0.6808 |
| settle_fall | ns | 49.79 | 46.04 | 40.5 | 47.76 | 47.63 | 48.78 | 41.21 |
| settle_fall_core_peak | V | 0.8376 | 0.7539 | 0.6726 | 0.8159 | 0.7785 | 0.7741 | 0.7463 |
| settle_fall_dump_peak | V | 0.7849 | 0.708 | 0.652 | 0.7678 | 0.7273 | 0.7282 | 0.7221 |
| settle_tail | LSB | 0.008461 | 0.01008 | 0.005612 | 0.0005873 | 0.00828 | 0.01132 | 0.009926 |
| settle_fall_tail | LSB | 0.0002672 | 5.67e-06 | 7.955e-06 | 0.0001337 | 5.799e-05 | 0.0001087 | 4.88e-05 |
| settle_carry_up_glitch | pC | 0.008806 | 0.007216 | 0.007546 | 0.007752 | 0.007621 | 0.007583 | 0.01055 |
| settle_carry_down_glitch | pC | 0.006777 | 0.008631 | 0.007241 | 0.006341 | 0.008611 | 0.009055 | 0.006292 |
| compliance_low_vddh | LSB | 0.003356 | 0.004824 | 0.003839 | 0.003739 | 0.004068 | 0.004198 | 0.004287 |
| static_inl | LSB | 0.05279 | 0.09768 | 0.06391 | 0.07457 | 0.0804 | 0.07942 | 0.05266 |
| static_dnl | LSB | 0.04508 | 0.03565 | 0.0246 | 0.05011 | 0.03303 | 0.02663 | 0.05273 |
| powerup_iout | uA | 0.9449 | 1.973 | 1.583 | 1.379 | 1.343 | 1.45 | 1.075 |
| powerup_vdd_current | uA | 0.004878 | 0.01022 | 0.007805 | 0.006727 | 0.006802 | 0.00523 | 0.007501 |
| powerup_core | V | 0.8387 | 0.7586 | 0.6735 | 0.8173 | 0.7797 | 0.775 | 0.7475 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest core node, output and dump side, over all 256 codes with VDDH and IOUT at 3.6 V | at most 1 | 0.83866 | V | ss_hot vddh=3.6 | 0.67608 | 0.83866 | met on the schematic |
| IOUT current at code 0, bleeder and leakage included, IOUT at VDDH | at most 0.5 | 0.29467 | uA | ff_hot_low temp=85 vddh=3.6 | 0.27303 | 0.29467 | met on the schematic |
| change of the full-scale current as IOUT moves from 1.2 V to VDDH (1 LSB = 1 uA), at the widest swing | at most 0.25 | 0.019074 | LSB | ss_passive_bcs vddh=3.6 | 0.01558 | 0.019074 | met on the schematic |
| code 0 to 255 step at 2 MS/s into 1 kOhm + 100 nF with 5 pF at the pad, from the clock edge to within 0.5 LSB of final | at most 250 | 34.239 | ns | ss_passive_bcs | 33.24 | 34.239 | met on the schematic |
| highest sg13_lv terminal voltage in the core node bench, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs vddh=3.6 | 1.08 | 1.32 | met on the schematic |
| highest sg13_lv terminal voltage in the zero code bench, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs temp=85 vddh=3.6 | 1.08 | 1.32 | met on the schematic |
| highest sg13_lv terminal voltage in the compliance bench, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs vddh=3.6 | 1.08 | 1.32 | met on the schematic |
| highest sg13_lv terminal voltage in the settle bench, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs | 1.08 | 1.32 | met on the schematic |
| highest sg13_lv terminal voltage in the powerup bench, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs | 0.031014 | 1.32 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the core node bench, against the kit's 3.0 V safe operating limit | at most 3 | 2.7 | V | ff_passive_wcs vddh=3.6 | 2.7 | 2.7 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the zero code bench, against the kit's 3.0 V safe operating limit | at most 3 | 2.7 | V | ss_hot temp=85 vddh=3.6 | 2.7 | 2.7 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the compliance bench, against the kit's 3.0 V safe operating limit | at most 3 | 2.7 | V | ss_hot vddh=3.6 | 2.7 | 2.7 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the settle bench, against the kit's 3.0 V safe operating limit | at most 3 | 2.7062 | V | ss_hot | 2.2548 | 2.7062 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the powerup bench, against the kit's 3.0 V safe operating limit | at most 3 | 2.7606 | V | ff_passive_wcs | 2.2481 | 2.7606 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device during a 10 ns VDDH edge to 3.6 V, the top of the VDDH range, with VDD down, IREF present or absent | at most 3 | 2.7606 | V | ff_passive_wcs | 2.7001 | 2.7606 | met on the schematic |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot vddh=3.6 | 0 | 0 | met on the schematic |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot temp=85 vddh=3.6 | 0 | 0 | met on the schematic |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot vddh=3.6 | 0 | 0 | met on the schematic |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot | 0 | 0 | met on the schematic |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot | 0 | 0 | met on the schematic |
| drain of the lv IBG sink under its VDD-gated hv cascode | at most 0.5 | 0.48225 | V | ff_passive_wcs vddh=3.6 | 0.17797 | 0.48225 | met on the schematic |
| lowest IOUT voltage, so the electrode has not pulled the output out of its compliance range | at least 1.2 | 2.7368 | V | ff_cold_low | 2.7368 | 3.3365 | met on the schematic |
| full-scale current within 2 LSB of 255 uA, so a starved DAC cannot pass | at least 253, at most 257 | 256.73 | uA | ff_passive_wcs | 253.95 | 256.73 | met on the schematic |
| highest CORE_OUT during the 0 to 255 step | at most 1 | 0.87897 | V | ss_hot | 0.72214 | 0.87897 | met on the schematic |
| highest CORE_DUMP during the 0 to 255 step | at most 1 | 0.75005 | V | ss_hot | 0.60979 | 0.75005 | met on the schematic |
| code 255 to 0 step, the end of each biphasic phase, from the clock edge to within 0.5 LSB of final | at most 250 | 49.792 | ns | ss_hot | 40.502 | 49.792 | met on the schematic |
| highest CORE_OUT during the 255 to 0 step | at most 1 | 0.83763 | V | ss_hot | 0.67257 | 0.83763 | met on the schematic |
| highest CORE_DUMP during the 255 to 0 step | at most 1 | 0.78489 | V | ss_hot | 0.65195 | 0.78489 | met on the schematic |
| change of the code-255 current from the end of its 500 ns period to 3 us later, so a slow tail cannot hide in the final value | at most 0.5 | 0.011325 | LSB | ff_passive_wcs | 0.00058725 | 0.011325 | met on the schematic |
| change of the code-0 current from the end of its 500 ns period to 3 us later | at most 0.5 | 0.00026716 | LSB | ss_hot | 5.6704e-06 | 0.00026716 | met on the schematic |
| glitch impulse of the mid-scale carry, code 127 to 128: the larger lobe of the electrode current against the ideal step, held to the charge of half an LSB over one 500 ns period | at most 0.25 | 0.010549 | pC | ss_passive_bcs | 0.0072162 | 0.010549 | met on the schematic |
| glitch impulse of the mid-scale carry back, code 128 to 127, measured as the rising carry | at most 0.25 | 0.0090547 | pC | ff_passive_wcs | 0.0062917 | 0.0090547 | met on the schematic |
| full-scale change as IOUT moves from 1.2 V to VDDH at the bottom of the VDDH range | at most 0.25 | 0.0048238 | LSB | ff_hot_low vddh=3.0 | 0.0033564 | 0.0048238 | met on the schematic |
| endpoint \|INL\| of the mismatch-free code staircase over 256 settled codes, so a systematic cell-ratio error shows at every corner | at most 0.25 | 0.097682 | LSB | ff_hot_low vddh=3.6 | 0.052655 | 0.097682 | met on the schematic |
| \|DNL\| of the mismatch-free code staircase | at most 0.5 | 0.05273 | LSB | ss_passive_bcs vddh=3.6 | 0.024599 | 0.05273 | met on the schematic |
| largest IOUT current while the supplies come up in either order, IREF present or absent | at most 5 | 1.9731 | uA | ff_hot_low | 0.94486 | 1.9731 | met on the schematic |
| largest current pushed into the core supply while it is down or ramping | at most 1 | 0.010216 | uA | ff_hot_low | 0.0048778 | 0.010216 | met on the schematic |
| highest core node during either supply order | at most 1 | 0.83866 | V | ss_hot | 0.67347 | 0.83866 | met on the schematic |

## unit_array

| row | unit | ss_hot | ff_hot_low | ff_cold_low | sf_hot | fs_hot | ff_passive_wcs | ss_passive_bcs |
|---|---|---|---|---|---|---|---|---|
| array_inl | LSB | 0.04238 | 0.03429 | 0.02166 | 0.0477 | 0.03073 | 0.02404 | 0.0498 |
| array_static_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| array_full_scale | uA | 254.3 | 255.6 | 254.2 | 254.4 | 255.4 | 256.5 | 253.7 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| endpoint \|INL\| over 256 codes of the drawn array alone, mismatch-free, the same bar as the ramp at typical | at most 0.25 | 0.0498 | LSB | ss_passive_bcs | 0.021658 | 0.0498 | met |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot | 0 | 0 | met |
| full-scale current of the array with its core nodes at 0.5 V, so a starved array cannot pass on its endpoint INL | at least 250, at most 260 | 256.5 | uA | ff_passive_wcs | 253.72 | 256.5 | met |

## protection

| row | unit | ss_hot | ff_hot_low | ff_cold_low | sf_hot | fs_hot | ff_passive_wcs | ss_passive_bcs |
|---|---|---|---|---|---|---|---|---|
| protection_core_node | V | 0.8387 | 0.7546 | 0.6761 | 0.8166 | 0.779 | 0.7748 | 0.7503 |
| protection_core_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| protection_hv_rating | V | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 |
| protection_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| stack_ionisation | uA | 0.01105 | 0.005287 | 0.00803 | 0.009278 | 0.006417 | 0.005285 | 0.01639 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest CORE_OUT and CORE_DUMP of the drawn protection block alone, IOUT and VDDH at 3.6 V, from zero to full-scale current drawn at each core node | at most 1 | 0.83869 | V | ss_hot vddh=3.6 | 0.67614 | 0.83869 | met |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot vddh=3.6 | 0 | 0 | met |
| largest VGS, VGD, VDS or VGB of an sg13_hv device of the block alone, against the kit's 3.0 V safe operating limit | at most 3 | 2.7 | V | ss_hot vddh=3.6 | 2.7 | 2.7 | met |
| highest sg13_lv terminal voltage of the block alone, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs vddh=3.6 | 1.08 | 1.32 | met |
| IOUT current that appears as IOUT rises from 1.2 V to VDDH at a fixed 255 uA load, the drain-to-body current of the output shield and cascode together | at most 0.02 | 0.016386 | uA | ss_passive_bcs vddh=3.6 | 0.005285 | 0.016386 | met |
