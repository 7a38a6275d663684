# Crossing runs

Written by `make corners` (corners/table.py) from the `signoff sim` runs of corners/sustain_sink.toml, corners/unit_array.toml and corners/protection.toml. A figure is the largest magnitude over the row's VDDH or temperature points at that corner. The second table of each section is signoff's own, with the limits and verdicts.

## sustain_sink

| row | unit | ss_hot | ff_hot_low | ff_cold_low | sf_hot | fs_hot | ff_passive_wcs | ss_passive_bcs |
|---|---|---|---|---|---|---|---|---|
| core_node | V | 0.8409 | 0.7564 | 0.678 | 0.8187 | 0.781 | 0.7765 | 0.7523 |
| zero_code_current | uA | 0.2731 | 0.2946 | 0.2946 | 0.2784 | 0.2882 | 0.2935 | 0.2757 |
| compliance | LSB | 0.01558 | 0.01857 | 0.01751 | 0.01724 | 0.01691 | 0.01642 | 0.01898 |
| settling | ns | 40.02 | 40.6 | 39.69 | 39.75 | 41 | 40.61 | 39.22 |
| core_node_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| zero_code_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| compliance_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| settle_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| powerup_lv_rating | V | 1.081 | 1.08 | 1.081 | 1.08 | 1.081 | 1.32 | 1.081 |
| core_node_hv_rating | V | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 |
| zero_code_hv_rating | V | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 |
| compliance_hv_rating | V | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 |
| settle_hv_rating | V | 2.707 | 2.706 | 2.255 | 2.707 | 2.706 | 2.705 | 2.257 |
| powerup_hv_rating | V | 2.755 | 2.706 | 2.7 | 2.725 | 2.725 | 2.756 | 2.7 |
| powerup_edge_hv_rating | V | 2.755 | 2.701 | 2.7 | 2.724 | 2.724 | 2.756 | 2.7 |
| core_node_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| zero_code_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| compliance_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| settle_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| powerup_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ibg_drain | V | 0.2188 | 0.2961 | 0.2594 | 0.2371 | 0.2772 | 0.4823 | 0.178 |
| settle_iout_floor | V | 3.336 | 3.335 | 2.737 | 3.336 | 3.336 | 3.334 | 2.737 |
| settle_full_scale | uA | 254.6 | 255.7 | 254.3 | 254.8 | 255.6 | 256.6 | 254 |
| settle_core_peak | V | 0.8772 | 0.7967 | 0.7186 | 0.859 | 0.8172 | 0.8169 | 0.7928 |
| settle_dump_peak | V | 0.7634 | 0.6844 | 0.6246 | 0.7427 | 0.7073 | 0.7021 | 0.6955 |
| settle_fall | ns | 52.94 | 50.01 | 46.2 | 51.28 | 51.26 | 52.2 | 46.39 |
| settle_fall_core_peak | V | 0.8556 | 0.7785 | 0.6989 | 0.8343 | 0.8018 | 0.7938 | 0.7702 |
| settle_fall_dump_peak | V | 0.7867 | 0.7099 | 0.6535 | 0.7696 | 0.7292 | 0.7302 | 0.7237 |
| settle_tail | LSB | 0.007397 | 0.05351 | 0.03317 | 0.02242 | 0.05091 | 0.05376 | 0.003238 |
| settle_fall_tail | LSB | 0.007583 | 0.004221 | 0.0006707 | 0.005052 | 0.007048 | 0.006811 | 0.0009156 |
| settle_carry_up_glitch | pC | 0.01002 | 0.008744 | 0.008563 | 0.009567 | 0.009105 | 0.008274 | 0.01227 |
| settle_carry_down_glitch | pC | 0.008012 | 0.01046 | 0.008478 | 0.008363 | 0.01051 | 0.01078 | 0.007806 |
| compliance_low_vddh | LSB | 0.003444 | 0.00508 | 0.003838 | 0.003914 | 0.004183 | 0.004459 | 0.004272 |
| static_inl | LSB | 0.05216 | 0.09714 | 0.0636 | 0.07363 | 0.07983 | 0.07917 | 0.05253 |
| static_dnl | LSB | 0.04507 | 0.03566 | 0.02462 | 0.0501 | 0.03303 | 0.02665 | 0.05272 |
| powerup_iout | uA | 4.478 | 4.768 | 5.422 | 4.319 | 4.431 | 5.296 | 3.695 |
| powerup_vdd_current | uA | 0.1582 | 0.1662 | 0.1969 | 0.172 | 0.1902 | 0.1654 | 0.1657 |
| powerup_core | V | 0.872 | 0.8075 | 0.7097 | 0.8626 | 0.8193 | 0.8209 | 0.7776 |
| source_match | uA | -0.259 | -0.257 | -0.2619 | -0.2574 | -0.2587 | -0.257 | -0.2623 |
| source_compliance | LSB | 0.02291 | 0.01828 | 0.01345 | 0.01856 | 0.02108 | 0.01841 | 0.03936 |
| core_node_source | V | 0.8388 | 0.7543 | 0.6759 | 0.8166 | 0.7789 | 0.7744 | 0.7502 |
| zero_code_source | uA | 0.2742 | 0.2963 | 0.2963 | 0.2799 | 0.2894 | 0.2952 | 0.2768 |
| biphasic_residual | % | 0.04243 | 0.03148 | 0.05829 | 0.03234 | 0.04502 | 0.03318 | 0.05218 |
| biphasic_source_settling | ns | 48.22 | 50.14 | 45.23 | 48.46 | 49.62 | 50.02 | 44.24 |
| biphasic_polarity_change | pC | 0.2107 | 0.1619 | 0.1739 | 0.1737 | 0.1996 | 0.1838 | 0.1858 |
| core_node_source_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| zero_code_source_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| source_compliance_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| source_match_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| biphasic_lv_rating | V | 1.133 | 1.125 | 1.133 | 1.131 | 1.127 | 1.366 | 1.14 |
| core_node_source_hv_rating | V | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 |
| zero_code_source_hv_rating | V | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 |
| source_compliance_hv_rating | V | 2.8 | 2.705 | 2.362 | 2.729 | 2.777 | 2.706 | 2.452 |
| source_match_hv_rating | V | 2.7 | 2.7 | 2.25 | 2.7 | 2.7 | 2.7 | 2.25 |
| biphasic_hv_rating | V | 2.726 | 2.733 | 2.277 | 2.728 | 2.731 | 2.733 | 2.275 |
| standby_power_source | uW | 4.665 | 8.39 | 8.39 | 5.895 | 6.188 | 5.551 | 7.657 |
| standby_leakage_source | uA | 0.0001732 | 0.001345 | 0.001345 | 0.0003232 | 0.0004802 | 0.004938 | 0.0001676 |
| standby_source_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| standby_source_hv_rating | V | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 | 2.7 |
| standby_source_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| wake | ns | 2732 | 2525 | 2181 | 2595 | 2703 | 2489 | 2250 |
| standby_entry_charge | pC | 0.2151 | 0.2131 | 0.2018 | 0.2187 | 0.2205 | 0.2208 | 0.1911 |
| standby_exit_charge | pC | 0.2665 | 0.08156 | 0.2293 | 0.2367 | 0.06571 | 0.04403 | 0.2319 |
| wake_lv_rating | V | 1.08 | 1.08 | 1.08 | 1.08 | 1.08 | 1.32 | 1.08 |
| wake_hv_rating | V | 2.717 | 2.719 | 2.27 | 2.718 | 2.718 | 2.717 | 2.269 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest core node, output and dump side, over all 256 codes with VDDH and IOUT at 3.6 V | at most 1 | 0.8409 | V | ss_hot vddh=3.6 | 0.67797 | 0.8409 | met on the schematic |
| IOUT current at code 0, bleeder and leakage included, IOUT at VDDH | at most 0.5 | 0.29458 | uA | ff_hot_low temp=85 vddh=3.6 | 0.27308 | 0.29458 | met on the schematic |
| change of the full-scale current as IOUT moves from 1.2 V to VDDH (1 LSB = 1 uA), at the widest swing | at most 0.25 | 0.018979 | LSB | ss_passive_bcs vddh=3.6 | 0.01558 | 0.018979 | met on the schematic |
| code 0 to 255 step at 2 MS/s into 1 kOhm + 100 nF with 5 pF at the pad, from the clock edge to within 0.5 LSB of final | at most 250 | 40.997 | ns | fs_hot | 39.221 | 40.997 | met on the schematic |
| highest sg13_lv terminal voltage in the core node bench, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs vddh=3.6 | 1.08 | 1.32 | met on the schematic |
| highest sg13_lv terminal voltage in the zero code bench, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs temp=85 vddh=3.6 | 1.08 | 1.32 | met on the schematic |
| highest sg13_lv terminal voltage in the compliance bench, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs vddh=3.6 | 1.08 | 1.32 | met on the schematic |
| highest sg13_lv terminal voltage in the settle bench, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.3202 | V | ff_passive_wcs | 1.0801 | 1.3202 | met on the schematic |
| highest sg13_lv terminal voltage in the powerup bench, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.3204 | V | ff_passive_wcs | 0.032201 | 1.3204 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the core node bench, against the kit's 3.0 V safe operating limit | at most 3 | 2.7 | V | ff_passive_wcs vddh=3.6 | 2.7 | 2.7 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the zero code bench, against the kit's 3.0 V safe operating limit | at most 3 | 2.7 | V | ff_hot_low temp=85 vddh=3.6 | 2.7 | 2.7 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the compliance bench, against the kit's 3.0 V safe operating limit | at most 3 | 2.7 | V | sf_hot vddh=3.6 | 2.7 | 2.7 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the settle bench, against the kit's 3.0 V safe operating limit | at most 3 | 2.7068 | V | sf_hot | 2.2553 | 2.7068 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the powerup bench, against the kit's 3.0 V safe operating limit | at most 3 | 2.7558 | V | ff_passive_wcs | 2.2499 | 2.7558 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device during a 10 ns VDDH edge between 0 V and 3.6 V, the top of the VDDH range, in both supply orders: rising with VDD down, IREF present or absent, and rising and falling with VDD settled and IREF present | at most 3 | 2.7558 | V | ff_passive_wcs | 2.6992 | 2.7558 | met on the schematic |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot vddh=3.6 | 0 | 0 | met on the schematic |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot temp=85 vddh=3.6 | 0 | 0 | met on the schematic |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot vddh=3.6 | 0 | 0 | met on the schematic |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot | 0 | 0 | met on the schematic |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot | 0 | 0 | met on the schematic |
| drain of the lv IBG sink under its VDD-gated hv cascode | at most 0.5 | 0.48232 | V | ff_passive_wcs vddh=3.6 | 0.17797 | 0.48232 | met on the schematic |
| lowest IOUT voltage, so the electrode has not pulled the output out of its compliance range | at least 1.2 | 2.7368 | V | ff_cold_low | 2.7368 | 3.3365 | met on the schematic |
| full-scale current within 2 LSB of 255 uA, so a starved DAC cannot pass | at least 253, at most 257 | 256.64 | uA | ff_passive_wcs | 253.95 | 256.64 | met on the schematic |
| highest CORE_OUT during the 0 to 255 step | at most 1 | 0.87717 | V | ss_hot | 0.7186 | 0.87717 | met on the schematic |
| highest CORE_DUMP during the 0 to 255 step | at most 1 | 0.76338 | V | ss_hot | 0.62459 | 0.76338 | met on the schematic |
| code 255 to 0 step, the end of each biphasic phase, from the clock edge to within 0.5 LSB of final | at most 250 | 52.937 | ns | ss_hot | 46.204 | 52.937 | met on the schematic |
| highest CORE_OUT during the 255 to 0 step | at most 1 | 0.85561 | V | ss_hot | 0.69889 | 0.85561 | met on the schematic |
| highest CORE_DUMP during the 255 to 0 step | at most 1 | 0.78666 | V | ss_hot | 0.65346 | 0.78666 | met on the schematic |
| change of the code-255 current from the end of its 500 ns period to 3 us later, so a slow tail cannot hide in the final value | at most 0.5 | 0.053758 | LSB | ff_passive_wcs | 0.0032377 | 0.053758 | met on the schematic |
| change of the code-0 current from the end of its 500 ns period to 3 us later | at most 0.5 | 0.0075827 | LSB | ss_hot | 0.00067074 | 0.0075827 | met on the schematic |
| glitch impulse of the mid-scale carry, code 127 to 128: the larger lobe of the electrode current against the ideal step, held to the charge of half an LSB over one 500 ns period | at most 0.25 | 0.012272 | pC | ss_passive_bcs | 0.0082738 | 0.012272 | met on the schematic |
| glitch impulse of the mid-scale carry back, code 128 to 127, measured as the rising carry | at most 0.25 | 0.010775 | pC | ff_passive_wcs | 0.007806 | 0.010775 | met on the schematic |
| full-scale change as IOUT moves from 1.2 V to VDDH at the bottom of the VDDH range | at most 0.25 | 0.0050803 | LSB | ff_hot_low vddh=3.0 | 0.003444 | 0.0050803 | met on the schematic |
| endpoint \|INL\| of the mismatch-free code staircase over 256 settled codes, so a systematic cell-ratio error shows at every corner | at most 0.25 | 0.097138 | LSB | ff_hot_low vddh=3.6 | 0.052159 | 0.097138 | met on the schematic |
| \|DNL\| of the mismatch-free code staircase | at most 0.5 | 0.052722 | LSB | ss_passive_bcs vddh=3.6 | 0.024617 | 0.052722 | met on the schematic |
| largest IOUT current while the supplies come up in either order, IREF present or absent, and from 100 ns after each 10 ns VDDH edge | at most 5 | 5.4219 | uA | ff_cold_low | 3.6955 | 5.4219 | missed on the schematic |
| largest current pushed into the core supply while it is down or ramping | at most 1 | 0.19688 | uA | ff_cold_low | 0.15818 | 0.19688 | met on the schematic |
| highest core node during either supply order and every VDDH edge | at most 1 | 0.87202 | V | ss_hot | 0.70968 | 0.87202 | met on the schematic |
| largest \|Isrc(k) - Isnk(k)\| at codes 1, 16, 128 and 255 beyond 1 % of Isnk(k) plus 0.25 LSB, IOUT at VCM = (VDDH + 0.2 V)/2, so the figure passes at zero or below | at most 0 | -0.257 | uA | ff_hot_low | -0.26228 | -0.257 | met on the schematic |
| full-scale source current change as IOUT moves from 0.2 V to VDDH - 1.0 V | at most 0.25 | 0.039356 | LSB | ss_passive_bcs | 0.013448 | 0.039356 | met on the schematic |
| highest core node over all 256 codes in source polarity, VDDH at 3.6 V and IOUT at VCM | at most 1 | 0.83879 | V | ss_hot pol=1 vddh=3.6 | 0.67587 | 0.83879 | met on the schematic |
| IOUT current at code 0 in source polarity, bleeder and leakage included, IOUT at VDDH and at 0.2 V | at most 0.5 | 0.2963 | uA | ff_hot_low pol=1 temp=85 vddh=3.6 | 0.27416 | 0.2963 | met on the schematic |
| net charge left on the 100 nF after a full-scale sink phase, a 2 us gap and a full-scale source phase of 10 us each at 2 MS/s, electrode returned to VCM, against one phase's charge | at most 1 | 0.058291 | % | ff_cold_low | 0.031479 | 0.058291 | met on the schematic |
| code 0 to 255 step in source polarity, from the clock edge to within 0.5 LSB of final | at most 250 | 50.143 | ns | ff_hot_low | 44.24 | 50.143 | met on the schematic |
| charge that a polarity change at code 0 moves into the electrode beyond the settled code-0 current, the larger of the change into the gap and the return after the pulse | at most 1 | 0.21069 | pC | ss_hot | 0.16186 | 0.21069 | met on the schematic |
| highest sg13_lv terminal voltage in the core node bench in source polarity, IOUT at VCM, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs pol=1 vddh=3.6 | 1.08 | 1.32 | met on the schematic |
| highest sg13_lv terminal voltage in the zero code bench in source polarity, IOUT at VDDH and at 0.2 V, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs pol=1 temp=85 vddh=3.6 | 1.08 | 1.32 | met on the schematic |
| highest sg13_lv terminal voltage in the source compliance bench, IOUT from 0.2 V to VDDH - 1.0 V, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs | 1.08 | 1.32 | met on the schematic |
| highest sg13_lv terminal voltage in the source match bench, both polarities at codes 1, 16, 128 and 255 with IOUT at VCM, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs | 1.08 | 1.32 | met on the schematic |
| highest sg13_lv terminal voltage during the biphasic pulse, both polarities and both polarity changes, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.3658 | V | ff_passive_wcs | 1.1248 | 1.3658 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the core node bench in source polarity, IOUT at VCM, source mirror and polarity block included, against the kit's 3.0 V safe operating limit | at most 3 | 2.7 | V | ff_passive_wcs pol=1 vddh=3.6 | 2.7 | 2.7 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the zero code bench in source polarity, IOUT at VDDH and at 0.2 V, source mirror and polarity block included, against the kit's 3.0 V safe operating limit | at most 3 | 2.7 | V | ss_passive_bcs pol=1 temp=85 vddh=3.6 | 2.7 | 2.7 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the source compliance bench, IOUT from 0.2 V to VDDH - 1.0 V, source mirror and polarity block included, against the kit's 3.0 V safe operating limit | at most 3 | 2.7997 | V | ss_hot | 2.3619 | 2.7997 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in the source match bench, both polarities at codes 1, 16, 128 and 255 with IOUT at VCM, source mirror and polarity block included, against the kit's 3.0 V safe operating limit | at most 3 | 2.7 | V | sf_hot | 2.25 | 2.7 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device during the biphasic pulse, both polarities and both polarity changes, source mirror and polarity block included, against the kit's 3.0 V safe operating limit | at most 3 | 2.7332 | V | ff_passive_wcs | 2.2753 | 2.7332 | met on the schematic |
| power from VDD and VDDH in standby with IREF off, IOUT at VDDH, sink polarity | at most 10 |  | uW |  |  |  | not measured |
| power from VDD and VDDH in standby with IREF off, IOUT at VDDH, source polarity | at most 10 | 8.3898 | uW | ff_hot_low pol=1 temp=85 vddh=3.6 | 4.6655 | 8.3898 | met on the schematic |
| largest IOUT current in standby with IREF off over IOUT from 0 V to VDDH in 0.1 V steps, sink polarity | at most 0.05 |  | uA |  |  |  | not measured |
| largest IOUT current in standby with IREF off over IOUT from 0 V to VDDH in 0.1 V steps, source polarity | at most 0.05 | 0.0049375 | uA | ff_passive_wcs pol=1 temp=85 vddh=3.6 | 0.00016763 | 0.0049375 | met on the schematic |
| highest sg13_lv terminal voltage in standby with IREF off and on, IOUT at VDDH, sink polarity, against the kit's 1.6 V safe operating limit | at most 1.6 |  | V |  |  |  | not measured |
| highest sg13_lv terminal voltage in standby with IREF off and on, IOUT at VDDH, source polarity, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.32 | V | ff_passive_wcs pol=1 temp=85 vddh=3.6 | 1.08 | 1.32 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in standby with IREF off and on, IOUT at VDDH, sink polarity, the VGH mirror cascode included, against the kit's 3.0 V safe operating limit | at most 3 |  | V |  |  |  | not measured |
| largest VGS, VGD, VDS or VGB of an sg13_hv device in standby with IREF off and on, IOUT at VDDH, source polarity, against the kit's 3.0 V safe operating limit | at most 3 | 2.7 | V | ss_passive_bcs pol=1 temp=85 vddh=3.6 | 2.7 | 2.7 | met on the schematic |
| operating points that ngspice reached only by its transient fallback | at most 0 |  |  |  |  |  | not measured |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot pol=1 temp=85 vddh=3.6 | 0 | 0 | met on the schematic |
| from the DAC's STBY falling, with code 255 loaded and IREF started at the same clock edge, to IOUT staying within 0.5 LSB of its final value, electrode returned to VDDH | at most 1000 | 2732 | ns | ss_hot | 2180.9 | 2732 | missed on the schematic |
| charge into the electrode in 7.75 us from the clock edge that starts standby at code 0, beyond the settled standby current | at most 1 | 0.22082 | pC | ff_passive_wcs | 0.19105 | 0.22082 | met on the schematic |
| charge into the electrode in 8.25 us from the clock edge that ends standby at code 0, beyond the settled code-0 current | at most 1 | 0.26646 | pC | ss_hot | 0.044031 | 0.26646 | met on the schematic |
| highest sg13_lv terminal voltage through two standby entries, an exit at code 0 and a wake to code 255, against the kit's 1.6 V safe operating limit | at most 1.6 | 1.3201 | V | ff_passive_wcs | 1.0801 | 1.3201 | met on the schematic |
| largest VGS, VGD, VDS or VGB of an sg13_hv device through two standby entries, an exit at code 0 and a wake to code 255, the VGH mirror cascode included, against the kit's 3.0 V safe operating limit | at most 3 | 2.7187 | V | ff_hot_low | 2.2691 | 2.7187 | met on the schematic |

## unit_array

| row | unit | ss_hot | ff_hot_low | ff_cold_low | sf_hot | fs_hot | ff_passive_wcs | ss_passive_bcs |
|---|---|---|---|---|---|---|---|---|
| array_inl | LSB | 0.04238 | 0.03431 | 0.02166 | 0.0477 | 0.03074 | 0.02405 | 0.0498 |
| array_static_operating_point |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| array_full_scale | uA | 254.3 | 255.5 | 254.2 | 254.4 | 255.3 | 256.4 | 253.7 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| endpoint \|INL\| over 256 codes of the drawn array alone, mismatch-free, the same bar as the ramp at typical | at most 0.25 | 0.0498 | LSB | ss_passive_bcs | 0.021659 | 0.0498 | met |
| operating points that ngspice reached only by its transient fallback | at most 0 | 0 |  | ss_hot | 0 | 0 | met |
| full-scale current of the array with its core nodes at 0.5 V, so a starved array cannot pass on its endpoint INL | at least 250, at most 260 | 256.37 | uA | ff_passive_wcs | 253.72 | 256.37 | met |

## protection

| row | unit | ss_hot | ff_hot_low | ff_cold_low | sf_hot | fs_hot | ff_passive_wcs | ss_passive_bcs |
|---|---|---|---|---|---|---|---|---|
| protection_core_node | V | 0.8409 | 0.7566 | 0.678 | 0.8188 | 0.7811 | 0.7768 | 0.7523 |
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
