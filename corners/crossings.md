# Crossing runs

Written by `make corners` (corners/table.py) from the `signoff sim` runs of corners/sustain_sink.toml, corners/unit_array.toml and corners/protection.toml. A figure is the largest magnitude over the row's VDDH or temperature points at that corner. The second table of each section is signoff's own, with the limits and verdicts.

## sustain_sink

| row | unit | ss_hot | ff_hot_low | ff_cold_low | sf_hot | fs_hot | ff_passive_wcs | ss_passive_bcs |
|---|---|---|---|---|---|---|---|---|
| core_node | V | 0.8387 | 0.7543 | 0.6761 | 0.8166 | 0.7789 | 0.7745 | 0.7503 |
| zero_code_current | uA | 0.273 | 0.2947 | 0.2947 | 0.2784 | 0.2882 | 0.2936 | 0.2756 |
| compliance | LSB | 0.01558 | 0.01836 | 0.01755 | 0.01715 | 0.01683 | 0.01619 | 0.01907 |
| settling | ns | 34.24 | 33.52 | 33.24 | 33.86 | 33.71 | 33.7 | 34.22 |
| core_node_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| zero_code_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| compliance_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| settle_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| powerup_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| core_node_hv_rating | V | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 |
| zero_code_hv_rating | V | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 |
| compliance_hv_rating | V | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 |
| settle_hv_rating | V | 2.713 | 2.711 | 2.26 | 2.713 | 2.712 | 2.709 | 2.263 |
| powerup_hv_rating | V | 2.728 | 2.702 | 2.251 | 2.707 | 2.707 | 2.729 | 2.283 |
| core_node_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| zero_code_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| compliance_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| settle_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| powerup_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ibg_drain | V | 0.2188 | 0.2961 | 0.2594 | 0.237 | 0.2772 | 0.4822 | 0.178 |
| settle_iout_floor | V | 3.336 | 3.335 | 2.737 | 3.336 | 3.335 | 3.334 | 2.737 |
| settle_full_scale | uA | 254.6 | 255.8 | 254.3 | 254.7 | 255.6 | 256.7 | 253.9 |
| settle_core_peak | V | 0.8789 | 0.7993 | 0.7219 | 0.8614 | 0.8191 | 0.8187 | 0.7963 |
| settle_dump_peak | V | 0.7501 | 0.6687 | 0.6098 | 0.7288 | 0.6926 | 0.6889 | 0.6808 |
| settle_fall | ns | 49.97 | 45.54 | 40.76 | 47.66 | 47.63 | 48.46 | 41.3 |
| settle_fall_core_peak | V | 0.8377 | 0.7539 | 0.6726 | 0.8159 | 0.7785 | 0.7741 | 0.7463 |
| settle_fall_dump_peak | V | 0.7852 | 0.7084 | 0.6522 | 0.7682 | 0.7276 | 0.7285 | 0.7225 |
| settle_tail | LSB | 0.007807 | 0.01046 | 0.005927 | 1.427e-05 | 0.008626 | 0.01157 | 0.009243 |
| settle_fall_tail | LSB | 0.0001232 | 0.0001624 | 0.0001633 | 3.751e-05 | 9.379e-05 | 6.033e-06 | 0.0001402 |
| compliance_low_vddh | LSB | 0.003357 | 0.004824 | 0.00384 | 0.003737 | 0.004069 | 0.004198 | 0.004287 |
| static_inl | LSB | 0.05278 | 0.09768 | 0.06391 | 0.07456 | 0.0804 | 0.07942 | 0.05265 |
| static_dnl | LSB | 0.04508 | 0.03565 | 0.0246 | 0.05011 | 0.03303 | 0.02663 | 0.05273 |
| powerup_iout | uA | 0.9344 | 1.938 | 1.552 | 1.359 | 1.328 | 1.437 | 1.091 |
| powerup_vdd_current | uA | 0.004158 | 0.007894 | 0.005043 | 0.005815 | 0.005454 | 0.004562 | 0.004813 |
| powerup_core | V | 0.8387 | 0.7587 | 0.6735 | 0.8173 | 0.7796 | 0.775 | 0.7474 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest core node, output and dump side, over all 256 codes with VDDH and IOUT at 3.6 V | at most 1 | 0.83866 | V | ss_hot vddh=3.6 | 0.67608 | 0.83866 | met on the schematic |
| IOUT current at code 0, bleeder and leakage included, IOUT at VDDH | at most 0.5 | 0.29467 | uA | ff_hot_low temp=85 vddh=3.6 | 0.27303 | 0.29467 | met on the schematic |
| change of the full-scale current as IOUT moves from 1.2 V to VDDH (1 LSB = 1 uA), at the widest swing | at most 0.25 | 0.019074 | LSB | ss_passive_bcs vddh=3.6 | 0.01558 | 0.019074 | met on the schematic |
| code 0 to 255 step at 2 MS/s into 1 kOhm + 100 nF with 5 pF at the pad, from the clock edge to within 0.5 LSB of final | at most 250 | 34.241 | ns | ss_hot | 33.242 | 34.241 | met on the schematic |
| highest sg13_lv terminal voltage in the core node bench, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs vddh=3.6 | 1.08 | 1.32 | met on the schematic |
| highest sg13_lv terminal voltage in the zero code bench, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs temp=85 vddh=3.6 | 1.08 | 1.32 | met on the schematic |
| highest sg13_lv terminal voltage in the compliance bench, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs vddh=3.6 | 1.08 | 1.32 | met on the schematic |
| highest sg13_lv terminal voltage in the settle bench, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs | 1.08 | 1.32 | met on the schematic |
| highest sg13_lv terminal voltage in the powerup bench, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs | 0.03114 | 1.32 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the core node bench, against the kit's 3.0 V safe operating limit | at most 3 | 2.7 | V | ff_cold_low vddh=3.6 | 2.7 | 2.7 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the zero code bench, against the kit's 3.0 V safe operating limit | at most 3 | 2.7 | V | ff_hot_low temp=85 vddh=3.6 | 2.7 | 2.7 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the compliance bench, against the kit's 3.0 V safe operating limit | at most 3 | 2.7 | V | ff_hot_low vddh=3.6 | 2.7 | 2.7 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the settle bench, against the kit's 3.0 V safe operating limit | at most 3 | 2.713 | V | ss_hot | 2.2604 | 2.713 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the powerup bench, against the kit's 3.0 V safe operating limit | at most 3 | 2.7293 | V | ff_passive_wcs | 2.2494 | 2.7293 | met on the schematic |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot vddh=3.6 | 0 | 0 | met on the schematic |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot temp=85 vddh=3.6 | 0 | 0 | met on the schematic |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot vddh=3.6 | 0 | 0 | met on the schematic |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot | 0 | 0 | met on the schematic |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot | 0 | 0 | met on the schematic |
| drain of the lv IBG sink under its VDD-gated hv cascode | at most 0.5 | 0.48225 | V | ff_passive_wcs vddh=3.6 | 0.17797 | 0.48225 | met on the schematic |
| lowest IOUT voltage, so the electrode has not pulled the output out of its compliance range | at least 1.2 | 2.7368 | V | ff_cold_low | 2.7368 | 3.3365 | met on the schematic |
| full-scale current within 2 LSB of 255 uA, so a starved DAC cannot pass | at least 253, at most 257 | 256.73 | uA | ff_passive_wcs | 253.95 | 256.73 | met on the schematic |
| highest CORE_OUT during the 0 to 255 step | at most 1 | 0.87893 | V | ss_hot | 0.72193 | 0.87893 | met on the schematic |
| highest CORE_DUMP during the 0 to 255 step | at most 1 | 0.75006 | V | ss_hot | 0.6098 | 0.75006 | met on the schematic |
| code 255 to 0 step, the end of each biphasic phase, from the clock edge to within 0.5 LSB of final | at most 250 | 49.972 | ns | ss_hot | 40.755 | 49.972 | met on the schematic |
| highest CORE_OUT during the 255 to 0 step | at most 1 | 0.83766 | V | ss_hot | 0.67257 | 0.83766 | met on the schematic |
| highest CORE_DUMP during the 255 to 0 step | at most 1 | 0.78522 | V | ss_hot | 0.65216 | 0.78522 | met on the schematic |
| change of the code-255 current from the end of its 500 ns period to 3 us later, so a slow tail cannot hide in the final value | at most 0.5 | 0.011572 | LSB | ff_passive_wcs | 1.4272e-05 | 0.011572 | met on the schematic |
| change of the code-0 current from the end of its 500 ns period to 3 us later | at most 0.5 | 0.00016328 | LSB | ff_cold_low | 6.0334e-06 | 0.00016328 | met on the schematic |
| full-scale change as IOUT moves from 1.2 V to VDDH at the bottom of the VDDH range | at most 0.25 | 0.0048238 | LSB | ff_hot_low vddh=3.0 | 0.0033567 | 0.0048238 | met on the schematic |
| endpoint \|INL\| of the mismatch-free DC sweep over 256 codes, so a systematic cell-ratio error shows at every corner | at most 0.25 | 0.097683 | LSB | ff_hot_low vddh=3.6 | 0.052654 | 0.097683 | met on the schematic |
| \|DNL\| of the mismatch-free DC sweep | at most 0.5 | 0.05273 | LSB | ss_passive_bcs vddh=3.6 | 0.024599 | 0.05273 | met on the schematic |
| largest IOUT current while the supplies come up in either order, IREF present or absent | at most 5 | 1.9383 | uA | ff_hot_low | 0.93443 | 1.9383 | met on the schematic |
| largest current pushed into the core supply while it is down or ramping | at most 1 | 0.0078944 | uA | ff_hot_low | 0.0041577 | 0.0078944 | met on the schematic |
| highest core node during either supply order | at most 1 | 0.83866 | V | ss_hot | 0.67345 | 0.83866 | met on the schematic |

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
| largest VGS, VGD, VDS or VGB of an sg13_hv device of the block alone, against the kit's 3.0 V safe operating limit | at most 3 | 2.7 | V | ff_cold_low vddh=3.6 | 2.7 | 2.7 | met |
| highest sg13_lv terminal voltage of the block alone, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs vddh=3.6 | 1.08 | 1.32 | met |
| IOUT current that appears as IOUT rises from 1.2 V to VDDH at a fixed 255 uA load, the drain-to-body current of the output shield and cascode together | at most 0.02 | 0.016386 | uA | ss_passive_bcs vddh=3.6 | 0.005285 | 0.016386 | met |
