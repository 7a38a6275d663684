# CI run times

Written by `make ci-time` (`doc/ci_time.py`) from the signoff reports of the clean-clone run of commit 1313912.
Each run's minutes run from the moment signoff wrote its command to the last write of its log,
and a bench's measurement script is counted in the same row as its simulation.
Every run uses one core.

## Summary

| figure | minutes |
|---|---|
| wall time of make test | 16.6 |
| sum of all run times | 99.8 |
| signoff run cascode_bias, wall | 0.2 |
| signoff run protection, wall | 1.6 |
| signoff run sustain_sink, wall | 13.7 |
| signoff run switch_driver, wall | 0.1 |
| signoff run unit_array, wall | 0.9 |

## By bench

| configuration | check | bench or step | fault rerun | runs | minutes |
|---|---|---|---|---|---|
| sustain_sink | spec | agreement |  | 9 | 15.9 |
| sustain_sink | spec | core_node |  | 10 | 14.0 |
| sustain_sink | spec | settle |  | 7 | 11.2 |
| sustain_sink | spec | biphasic |  | 3 | 9.3 |
| sustain_sink | spec | powerup |  | 3 | 8.5 |
| sustain_sink | spec | ramp |  | 3 | 7.8 |
| sustain_sink | spec | model | swap_binary_unit | 6 | 4.0 |
| sustain_sink | spec | compliance |  | 6 | 3.8 |
| sustain_sink | spec | biphasic_no_gap |  | 1 | 3.0 |
| sustain_sink | spec | model |  | 6 | 2.2 |
| sustain_sink | spec | source_compliance |  | 3 | 2.0 |
| protection | spec | protection_core |  | 3 | 1.9 |
| protection | spec | protection_core | short_vsh_unit | 3 | 1.9 |
| sustain_sink | spec | flow |  | 1 | 1.9 |
| unit_array | spec | array_static |  | 3 | 1.8 |
| sustain_sink | spec | source_match |  | 7 | 1.8 |
| sustain_sink | spec | wake |  | 3 | 1.8 |
| sustain_sink | spec | ripple |  | 3 | 1.3 |
| sustain_sink | spec | power |  | 6 | 1.0 |
| sustain_sink | spec | zero_code |  | 12 | 0.8 |
| sustain_sink | spec | standby |  | 6 | 0.5 |
| sustain_sink | spec | logic | decoder_early_unary | 1 | 0.4 |
| sustain_sink | spec | logic |  | 1 | 0.4 |
| sustain_sink | spec | logic | pol_same_edge | 1 | 0.3 |
| sustain_sink | spec | logic | stby_same_edge | 1 | 0.3 |
| sustain_sink | spec | logic | shallow_history | 1 | 0.3 |
| cascode_bias | drc | drc |  | 1 | 0.3 |
| sustain_sink | spec | zero_code | short_output_bleeder | 3 | 0.3 |
| unit_array | drc | drc |  | 1 | 0.3 |
| switch_driver | drc | drc |  | 1 | 0.2 |
| protection | drc | drc |  | 1 | 0.2 |
| protection | faults | patch and build | short_vsh_unit | 1 | 0.0 |
| unit_array | cells | unit_array |  | 1 | 0.0 |
| sustain_sink | cells | unit_array |  | 1 | 0.0 |
| sustain_sink | faults | patch and build | short_output_bleeder | 1 | 0.0 |
| sustain_sink | cells | unit_array | swap_binary_unit | 1 | 0.0 |
| sustain_sink | faults | patch and build | swap_binary_unit | 1 | 0.0 |
| sustain_sink | cells | unit_array | short_output_bleeder | 1 | 0.0 |
| cascode_bias | cells | cascode_bias |  | 1 | 0.0 |
| switch_driver | spec | driver_crossing |  | 1 | 0.0 |
| sustain_sink | cells | cascode_bias |  | 1 | 0.0 |
| sustain_sink | cells | cascode_bias | short_output_bleeder | 1 | 0.0 |
| sustain_sink | cells | cascode_bias | swap_binary_unit | 1 | 0.0 |
| protection | cells | protection |  | 1 | 0.0 |
| protection | cells | protection | short_vsh_unit | 1 | 0.0 |
| sustain_sink | cells | protection | swap_binary_unit | 1 | 0.0 |
| sustain_sink | cells | protection |  | 1 | 0.0 |
| sustain_sink | cells | protection | short_output_bleeder | 1 | 0.0 |
| switch_driver | cells | switch_driver |  | 1 | 0.0 |
| switch_driver | cells | sg13g2_buf_2 |  | 1 | 0.0 |
| cascode_bias | spec | bias_point |  | 1 | 0.0 |
| sustain_sink | cells | switch_driver |  | 1 | 0.0 |
| sustain_sink | cells | switch_driver | short_output_bleeder | 1 | 0.0 |
| sustain_sink | faults | patch and build | stby_same_edge | 1 | 0.0 |
| sustain_sink | faults | patch and build | decoder_early_unary | 1 | 0.0 |
| sustain_sink | faults | patch and build | pol_same_edge | 1 | 0.0 |
| sustain_sink | faults | patch and build | shallow_history | 1 | 0.0 |

## Every run

| configuration | check | bench or step | corner | sample | fault rerun | minutes |
|---|---|---|---|---|---|---|
| cascode_bias | cells | cascode_bias |  |  |  | 0.0 |
| cascode_bias | drc | drc |  |  |  | 0.3 |
| cascode_bias | spec | bias_point | tt |  |  | 0.0 |
| protection | cells | protection |  |  |  | 0.0 |
| protection | drc | drc |  |  |  | 0.2 |
| protection | spec | protection_core | fast vddh=3.6 |  |  | 0.7 |
| protection | spec | protection_core | slow vddh=3.6 |  |  | 0.7 |
| protection | spec | protection_core | tt vddh=3.6 |  |  | 0.6 |
| protection | cells | protection |  |  | short_vsh_unit | 0.0 |
| protection | faults | patch and build |  |  | short_vsh_unit | 0.0 |
| protection | spec | protection_core | fast vddh=3.6 |  | short_vsh_unit | 0.5 |
| protection | spec | protection_core | slow vddh=3.6 |  | short_vsh_unit | 0.6 |
| protection | spec | protection_core | tt vddh=3.6 |  | short_vsh_unit | 0.7 |
| sustain_sink | cells | cascode_bias |  |  |  | 0.0 |
| sustain_sink | cells | protection |  |  |  | 0.0 |
| sustain_sink | cells | switch_driver |  |  |  | 0.0 |
| sustain_sink | cells | unit_array |  |  |  | 0.0 |
| sustain_sink | spec | agreement | fast | 1 |  | 1.9 |
| sustain_sink | spec | agreement | fast | 2 |  | 2.0 |
| sustain_sink | spec | agreement | fast | 3 |  | 1.8 |
| sustain_sink | spec | agreement | slow | 1 |  | 1.7 |
| sustain_sink | spec | agreement | slow | 2 |  | 1.9 |
| sustain_sink | spec | agreement | slow | 3 |  | 1.8 |
| sustain_sink | spec | agreement | tt | 1 |  | 1.6 |
| sustain_sink | spec | agreement | tt | 2 |  | 1.5 |
| sustain_sink | spec | agreement | tt | 3 |  | 1.7 |
| sustain_sink | spec | biphasic | fast |  |  | 3.2 |
| sustain_sink | spec | biphasic | slow |  |  | 3.1 |
| sustain_sink | spec | biphasic | tt |  |  | 3.0 |
| sustain_sink | spec | biphasic_no_gap | tt |  |  | 3.0 |
| sustain_sink | spec | compliance | fast vddh=3.0 |  |  | 0.4 |
| sustain_sink | spec | compliance | fast vddh=3.6 |  |  | 0.5 |
| sustain_sink | spec | compliance | slow vddh=3.0 |  |  | 0.5 |
| sustain_sink | spec | compliance | slow vddh=3.6 |  |  | 0.9 |
| sustain_sink | spec | compliance | tt vddh=3.0 |  |  | 0.7 |
| sustain_sink | spec | compliance | tt vddh=3.6 |  |  | 0.8 |
| sustain_sink | spec | core_node | fast pol=1 vddh=3.6 |  |  | 1.5 |
| sustain_sink | spec | core_node | fast vddh=3.6 |  |  | 1.5 |
| sustain_sink | spec | core_node | fast vddh=3.6 | 1 |  | 1.4 |
| sustain_sink | spec | core_node | fast vddh=3.6 | 2 |  | 1.5 |
| sustain_sink | spec | core_node | slow pol=1 vddh=3.6 |  |  | 1.3 |
| sustain_sink | spec | core_node | slow vddh=3.6 |  |  | 1.5 |
| sustain_sink | spec | core_node | slow vddh=3.6 | 1 |  | 1.2 |
| sustain_sink | spec | core_node | slow vddh=3.6 | 2 |  | 1.3 |
| sustain_sink | spec | core_node | tt pol=1 vddh=3.6 |  |  | 1.3 |
| sustain_sink | spec | core_node | tt vddh=3.6 |  |  | 1.5 |
| sustain_sink | spec | flow | tt |  |  | 1.9 |
| sustain_sink | spec | logic | tt |  |  | 0.4 |
| sustain_sink | spec | model | fast | 1 |  | 0.4 |
| sustain_sink | spec | model | fast | 2 |  | 0.3 |
| sustain_sink | spec | model | slow | 1 |  | 0.4 |
| sustain_sink | spec | model | slow | 2 |  | 0.4 |
| sustain_sink | spec | model | tt | 1 |  | 0.4 |
| sustain_sink | spec | model | tt | 2 |  | 0.4 |
| sustain_sink | spec | power | fast |  |  | 0.2 |
| sustain_sink | spec | power | fast pol=1 vcm_return=1 |  |  | 0.2 |
| sustain_sink | spec | power | slow |  |  | 0.2 |
| sustain_sink | spec | power | slow pol=1 vcm_return=1 |  |  | 0.2 |
| sustain_sink | spec | power | tt |  |  | 0.2 |
| sustain_sink | spec | power | tt pol=1 vcm_return=1 |  |  | 0.2 |
| sustain_sink | spec | powerup | fast |  |  | 3.0 |
| sustain_sink | spec | powerup | slow |  |  | 2.7 |
| sustain_sink | spec | powerup | tt |  |  | 2.8 |
| sustain_sink | spec | ramp | fast |  |  | 2.6 |
| sustain_sink | spec | ramp | slow |  |  | 2.6 |
| sustain_sink | spec | ramp | tt |  |  | 2.6 |
| sustain_sink | spec | ripple | fast |  |  | 0.5 |
| sustain_sink | spec | ripple | slow |  |  | 0.5 |
| sustain_sink | spec | ripple | tt |  |  | 0.4 |
| sustain_sink | spec | settle | fast |  |  | 1.7 |
| sustain_sink | spec | settle | fast | 1 |  | 1.6 |
| sustain_sink | spec | settle | fast | 2 |  | 1.5 |
| sustain_sink | spec | settle | slow |  |  | 1.7 |
| sustain_sink | spec | settle | slow | 1 |  | 1.5 |
| sustain_sink | spec | settle | slow | 2 |  | 1.5 |
| sustain_sink | spec | settle | tt |  |  | 1.7 |
| sustain_sink | spec | source_compliance | fast |  |  | 0.4 |
| sustain_sink | spec | source_compliance | slow |  |  | 1.0 |
| sustain_sink | spec | source_compliance | tt |  |  | 0.6 |
| sustain_sink | spec | source_match | fast |  |  | 0.2 |
| sustain_sink | spec | source_match | fast | 1 |  | 0.2 |
| sustain_sink | spec | source_match | fast | 2 |  | 0.2 |
| sustain_sink | spec | source_match | slow |  |  | 0.3 |
| sustain_sink | spec | source_match | slow | 1 |  | 0.3 |
| sustain_sink | spec | source_match | slow | 2 |  | 0.4 |
| sustain_sink | spec | source_match | tt |  |  | 0.2 |
| sustain_sink | spec | standby | fast pol=1 temp=85 vddh=3.6 |  |  | 0.1 |
| sustain_sink | spec | standby | fast temp=85 vddh=3.6 |  |  | 0.1 |
| sustain_sink | spec | standby | slow pol=1 temp=85 vddh=3.6 |  |  | 0.1 |
| sustain_sink | spec | standby | slow temp=85 vddh=3.6 |  |  | 0.1 |
| sustain_sink | spec | standby | tt pol=1 temp=85 vddh=3.6 |  |  | 0.1 |
| sustain_sink | spec | standby | tt temp=85 vddh=3.6 |  |  | 0.1 |
| sustain_sink | spec | wake | fast |  |  | 0.6 |
| sustain_sink | spec | wake | slow |  |  | 0.6 |
| sustain_sink | spec | wake | tt |  |  | 0.6 |
| sustain_sink | spec | zero_code | fast pol=1 temp=85 vddh=3.6 |  |  | 0.1 |
| sustain_sink | spec | zero_code | fast temp=85 vddh=3.6 |  |  | 0.1 |
| sustain_sink | spec | zero_code | fast temp=85 vddh=3.6 | 1 |  | 0.1 |
| sustain_sink | spec | zero_code | fast temp=85 vddh=3.6 | 2 |  | 0.1 |
| sustain_sink | spec | zero_code | fast temp=85 vddh=3.6 | 3 |  | 0.1 |
| sustain_sink | spec | zero_code | slow pol=1 temp=85 vddh=3.6 |  |  | 0.1 |
| sustain_sink | spec | zero_code | slow temp=85 vddh=3.6 |  |  | 0.1 |
| sustain_sink | spec | zero_code | slow temp=85 vddh=3.6 | 1 |  | 0.1 |
| sustain_sink | spec | zero_code | slow temp=85 vddh=3.6 | 2 |  | 0.1 |
| sustain_sink | spec | zero_code | slow temp=85 vddh=3.6 | 3 |  | 0.1 |
| sustain_sink | spec | zero_code | tt pol=1 temp=85 vddh=3.6 |  |  | 0.0 |
| sustain_sink | spec | zero_code | tt temp=85 vddh=3.6 |  |  | 0.1 |
| sustain_sink | faults | patch and build |  |  | decoder_early_unary | 0.0 |
| sustain_sink | spec | logic | tt |  | decoder_early_unary | 0.4 |
| sustain_sink | faults | patch and build |  |  | pol_same_edge | 0.0 |
| sustain_sink | spec | logic | tt |  | pol_same_edge | 0.3 |
| sustain_sink | faults | patch and build |  |  | shallow_history | 0.0 |
| sustain_sink | spec | logic | tt |  | shallow_history | 0.3 |
| sustain_sink | cells | cascode_bias |  |  | short_output_bleeder | 0.0 |
| sustain_sink | cells | protection |  |  | short_output_bleeder | 0.0 |
| sustain_sink | cells | switch_driver |  |  | short_output_bleeder | 0.0 |
| sustain_sink | cells | unit_array |  |  | short_output_bleeder | 0.0 |
| sustain_sink | faults | patch and build |  |  | short_output_bleeder | 0.0 |
| sustain_sink | spec | zero_code | fast temp=85 vddh=3.6 |  | short_output_bleeder | 0.1 |
| sustain_sink | spec | zero_code | slow temp=85 vddh=3.6 |  | short_output_bleeder | 0.1 |
| sustain_sink | spec | zero_code | tt temp=85 vddh=3.6 |  | short_output_bleeder | 0.1 |
| sustain_sink | faults | patch and build |  |  | stby_same_edge | 0.0 |
| sustain_sink | spec | logic | tt |  | stby_same_edge | 0.3 |
| sustain_sink | cells | cascode_bias |  |  | swap_binary_unit | 0.0 |
| sustain_sink | cells | protection |  |  | swap_binary_unit | 0.0 |
| sustain_sink | cells | unit_array |  |  | swap_binary_unit | 0.0 |
| sustain_sink | faults | patch and build |  |  | swap_binary_unit | 0.0 |
| sustain_sink | spec | model | fast | 1 | swap_binary_unit | 0.8 |
| sustain_sink | spec | model | fast | 2 | swap_binary_unit | 0.8 |
| sustain_sink | spec | model | slow | 1 | swap_binary_unit | 0.7 |
| sustain_sink | spec | model | slow | 2 | swap_binary_unit | 0.7 |
| sustain_sink | spec | model | tt | 1 | swap_binary_unit | 0.3 |
| sustain_sink | spec | model | tt | 2 | swap_binary_unit | 0.6 |
| switch_driver | cells | sg13g2_buf_2 |  |  |  | 0.0 |
| switch_driver | cells | switch_driver |  |  |  | 0.0 |
| switch_driver | drc | drc |  |  |  | 0.2 |
| switch_driver | spec | driver_crossing | tt |  |  | 0.0 |
| unit_array | cells | unit_array |  |  |  | 0.0 |
| unit_array | drc | drc |  |  |  | 0.3 |
| unit_array | spec | array_static | fast |  |  | 0.7 |
| unit_array | spec | array_static | slow |  |  | 0.5 |
| unit_array | spec | array_static | tt |  |  | 0.7 |
