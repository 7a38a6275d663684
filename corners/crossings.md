# Crossing runs

Written by `make corners` (corners/table.py) from the `signoff sim` runs of corners/sustain_sink.toml, corners/unit_array.toml and corners/protection.toml. A figure is the largest magnitude over the row's VDDH or temperature points at that corner. The second table of each section is signoff's own, with the limits and verdicts.

## sustain_sink

| row | unit | ss_hot | ff_hot_low | ff_cold_low | sf_hot | fs_hot | ff_passive_wcs | ss_passive_bcs |
|---|---|---|---|---|---|---|---|---|
| core_node | V | 0.8409 | 0.7565 | 0.678 | 0.8188 | 0.7811 | 0.7767 | 0.7523 |
| zero_code_current | uA | 0.2731 | 0.2947 | 0.2947 | 0.2785 | 0.2883 | 0.2937 | 0.2757 |
| compliance | LSB | 0.01545 | 0.01828 | 0.01751 | 0.01701 | 0.01677 | 0.01613 | 0.01898 |
| settling | ns | 34.34 | 33.54 | 33.31 | 33.91 | 33.73 | 33.39 | 34.38 |
| core_node_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| zero_code_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| compliance_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| settle_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| powerup_lv_rating | V | 1.081 | 1.08 | 1.081 | 1.08 | 1.081 | 1.32 | 1.081 |
| core_node_hv_rating | V | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 |
| zero_code_hv_rating | V | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 |
| compliance_hv_rating | V | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 |
| settle_hv_rating | V | 2.706 | 2.706 | 2.255 | 2.706 | 2.706 | 2.705 | 2.256 |
| powerup_hv_rating | V | 2.756 | 2.706 | 2.7 | 2.725 | 2.725 | 2.756 | 2.7 |
| powerup_edge_hv_rating | V | 2.756 | 2.701 | 2.7 | 2.725 | 2.725 | 2.756 | 2.7 |
| core_node_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| zero_code_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| compliance_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| settle_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| powerup_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ibg_drain | V | 0.2188 | 0.2961 | 0.2594 | 0.237 | 0.2772 | 0.4823 | 0.178 |
| settle_iout_floor | V | 3.336 | 3.335 | 2.737 | 3.336 | 3.335 | 3.334 | 2.737 |
| settle_full_scale | uA | 254.6 | 255.8 | 254.3 | 254.7 | 255.6 | 256.7 | 253.9 |
| settle_core_peak | V | 0.8811 | 0.8015 | 0.7237 | 0.8635 | 0.8212 | 0.8211 | 0.7982 |
| settle_dump_peak | V | 0.7522 | 0.6709 | 0.6116 | 0.7309 | 0.6948 | 0.691 | 0.6828 |
| settle_fall | ns | 49.94 | 45.69 | 40.69 | 48.15 | 47.48 | 48.6 | 41.33 |
| settle_fall_core_peak | V | 0.8398 | 0.7561 | 0.6744 | 0.818 | 0.7806 | 0.7762 | 0.7483 |
| settle_fall_dump_peak | V | 0.7869 | 0.7102 | 0.6535 | 0.7698 | 0.7294 | 0.7305 | 0.7239 |
| settle_tail | LSB | 0.01118 | 0.009276 | 0.005005 | 0.002626 | 0.007302 | 0.01059 | 0.0122 |
| settle_fall_tail | LSB | 0.0002744 | 7.254e-06 | 6.835e-06 | 0.0001397 | 5.998e-05 | 0.0001096 | 5.537e-05 |
| settle_carry_up_glitch | pC | 0.008788 | 0.007248 | 0.007253 | 0.007817 | 0.007686 | 0.007485 | 0.01108 |
| settle_carry_down_glitch | pC | 0.006497 | 0.008619 | 0.007233 | 0.006661 | 0.008535 | 0.008935 | 0.006069 |
| compliance_low_vddh | LSB | 0.003332 | 0.004802 | 0.003831 | 0.003716 | 0.004047 | 0.004192 | 0.004269 |
| static_inl | LSB | 0.05215 | 0.0971 | 0.0636 | 0.07362 | 0.07981 | 0.07915 | 0.05253 |
| static_dnl | LSB | 0.04507 | 0.03564 | 0.02462 | 0.0501 | 0.03303 | 0.02664 | 0.05272 |
| powerup_iout | uA | 2.924 | 2.907 | 3.525 | 2.935 | 2.983 | 3.183 | 3.408 |
| powerup_vdd_current | uA | 0.02285 | 0.01018 | 0.03286 | 0.01279 | 0.01957 | 0.005202 | 0.03544 |
| powerup_core | V | 0.9197 | 0.8654 | 0.763 | 0.9086 | 0.8832 | 0.8825 | 0.8219 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest core node, output and dump side, over all 256 codes with VDDH and IOUT at 3.6 V | at most 1 | 0.84091 | V | ss_hot vddh=3.6 | 0.67797 | 0.84091 | met |
| IOUT current at code 0, bleeder and leakage included, IOUT at VDDH | at most 0.5 | 0.29474 | uA | ff_hot_low temp=85 vddh=3.6 | 0.27309 | 0.29474 | met |
| change of the full-scale current as IOUT moves from 1.2 V to VDDH (1 LSB = 1 uA), at the widest swing | at most 0.25 | 0.01898 | LSB | ss_passive_bcs vddh=3.6 | 0.015451 | 0.01898 | met |
| code 0 to 255 step at 2 MS/s into 1 kOhm + 100 nF with 5 pF at the pad, from the clock edge to within 0.5 LSB of final | at most 250 | 34.376 | ns | ss_passive_bcs | 33.309 | 34.376 | met on the schematic |
| highest sg13_lv terminal voltage in the core node bench, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs vddh=3.6 | 1.08 | 1.32 | met |
| highest sg13_lv terminal voltage in the zero code bench, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs temp=85 vddh=3.6 | 1.08 | 1.32 | met |
| highest sg13_lv terminal voltage in the compliance bench, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs vddh=3.6 | 1.08 | 1.32 | met |
| highest sg13_lv terminal voltage in the settle bench, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs | 1.08 | 1.32 | met on the schematic |
| highest sg13_lv terminal voltage in the powerup bench, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs | 0.031104 | 1.32 | met |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the core node bench, against the kit's 3.0 V safe operating limit | at most 3 | 2.7 | V | ff_passive_wcs vddh=3.6 | 2.7 | 2.7 | met |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the zero code bench, against the kit's 3.0 V safe operating limit | at most 3 | 2.7 | V | ff_hot_low temp=85 vddh=3.6 | 2.7 | 2.7 | met |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the compliance bench, against the kit's 3.0 V safe operating limit | at most 3 | 2.7 | V | ff_cold_low vddh=3.6 | 2.7 | 2.7 | met |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the settle bench, against the kit's 3.0 V safe operating limit | at most 3 | 2.7063 | V | ss_hot | 2.2549 | 2.7063 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the powerup bench, against the kit's 3.0 V safe operating limit | at most 3 | 2.7564 | V | ff_passive_wcs | 2.2499 | 2.7564 | met |
| largest VGS, VGD, VDS or VGB of an sg13_hv device during a 10 ns VDDH edge between 0 V and 3.6 V, the top of the VDDH range, in both supply orders: rising with VDD down, IREF present or absent, and rising and falling with VDD settled and IREF present | at most 3 | 2.7564 | V | ff_passive_wcs | 2.6992 | 2.7564 | met |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot vddh=3.6 | 0 | 0 | met |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot temp=85 vddh=3.6 | 0 | 0 | met |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot vddh=3.6 | 0 | 0 | met |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot | 0 | 0 | met on the schematic |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot | 0 | 0 | met |
| drain of the lv IBG sink under its VDD-gated hv cascode | at most 0.5 | 0.48228 | V | ff_passive_wcs vddh=3.6 | 0.17797 | 0.48228 | met |
| lowest IOUT voltage, so the electrode has not pulled the output out of its compliance range | at least 1.2 | 2.7368 | V | ff_cold_low | 2.7368 | 3.3365 | met on the schematic |
| full-scale current within 2 LSB of 255 uA, so a starved DAC cannot pass | at least 253, at most 257 | 256.74 | uA | ff_passive_wcs | 253.95 | 256.74 | met on the schematic |
| highest CORE_OUT during the 0 to 255 step | at most 1 | 0.88108 | V | ss_hot | 0.7237 | 0.88108 | met on the schematic |
| highest CORE_DUMP during the 0 to 255 step | at most 1 | 0.75222 | V | ss_hot | 0.61161 | 0.75222 | met on the schematic |
| code 255 to 0 step, the end of each biphasic phase, from the clock edge to within 0.5 LSB of final | at most 250 | 49.94 | ns | ss_hot | 40.692 | 49.94 | met on the schematic |
| highest CORE_OUT during the 255 to 0 step | at most 1 | 0.83981 | V | ss_hot | 0.67442 | 0.83981 | met on the schematic |
| highest CORE_DUMP during the 255 to 0 step | at most 1 | 0.78689 | V | ss_hot | 0.6535 | 0.78689 | met on the schematic |
| change of the code-255 current from the end of its 500 ns period to 3 us later, so a slow tail cannot hide in the final value | at most 0.5 | 0.012195 | LSB | ss_passive_bcs | 0.0026255 | 0.012195 | met on the schematic |
| change of the code-0 current from the end of its 500 ns period to 3 us later | at most 0.5 | 0.00027443 | LSB | ss_hot | 6.835e-06 | 0.00027443 | met on the schematic |
| glitch impulse of the mid-scale carry, code 127 to 128: the larger lobe of the electrode current against the ideal step, held to the charge of half an LSB over one 500 ns period | at most 0.25 | 0.01108 | pC | ss_passive_bcs | 0.0072484 | 0.01108 | met on the schematic |
| glitch impulse of the mid-scale carry back, code 128 to 127, measured as the rising carry | at most 0.25 | 0.0089347 | pC | ff_passive_wcs | 0.0060695 | 0.0089347 | met on the schematic |
| full-scale change as IOUT moves from 1.2 V to VDDH at the bottom of the VDDH range | at most 0.25 | 0.0048018 | LSB | ff_hot_low vddh=3.0 | 0.0033322 | 0.0048018 | met |
| endpoint \|INL\| of the mismatch-free code staircase over 256 settled codes, so a systematic cell-ratio error shows at every corner | at most 0.25 | 0.097101 | LSB | ff_hot_low vddh=3.6 | 0.052152 | 0.097101 | met |
| \|DNL\| of the mismatch-free code staircase | at most 0.5 | 0.052722 | LSB | ss_passive_bcs vddh=3.6 | 0.024617 | 0.052722 | met |
| largest IOUT current while the supplies come up in either order, IREF present or absent, and from 100 ns after each 10 ns VDDH edge | at most 5 | 3.5246 | uA | ff_cold_low | 2.907 | 3.5246 | met |
| largest current pushed into the core supply while it is down or ramping | at most 1 | 0.035436 | uA | ss_passive_bcs | 0.0052022 | 0.035436 | met |
| highest core node during either supply order and every VDDH edge | at most 1 | 0.91969 | V | ss_hot | 0.76304 | 0.91969 | met |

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
| protection_core_node | V | 0.8409 | 0.7567 | 0.678 | 0.8189 | 0.7812 | 0.777 | 0.7523 |
| protection_core_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| protection_hv_rating | V | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 |
| protection_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| stack_ionisation | uA | 0.01105 | 0.005287 | 0.00803 | 0.009278 | 0.006417 | 0.005285 | 0.01639 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest CORE_OUT and CORE_DUMP of the drawn protection block alone, IOUT and VDDH at 3.6 V, from zero to full-scale current drawn at each core node | at most 1 | 0.84093 | V | ss_hot vddh=3.6 | 0.67803 | 0.84093 | met |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot vddh=3.6 | 0 | 0 | met |
| largest VGS, VGD, VDS or VGB of an sg13_hv device of the block alone, against the kit's 3.0 V safe operating limit | at most 3 | 2.7 | V | sf_hot vddh=3.6 | 2.7 | 2.7 | met |
| highest sg13_lv terminal voltage of the block alone, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs vddh=3.6 | 1.08 | 1.32 | met |
| IOUT current that appears as IOUT rises from 1.2 V to VDDH at a fixed 255 uA load, the drain-to-body current of the output shield and cascode together | at most 0.02 | 0.016386 | uA | ss_passive_bcs vddh=3.6 | 0.0052848 | 0.016386 | met |
