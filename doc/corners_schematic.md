# Corner runs

This file is written by `make corners` (tools/sweep.py). It holds every figure that each bench printed at tt, ss_cold and ff_hot, and the worst of 30 mismatch samples at tt, from `signoff sim` on the schematic (or the extracted core where the configuration gives its layout). The row lines are signoff's own.

These runs simulate the schematic of every block, the drawn core included (`--schematic`).

## channel

Command: `signoff sim signoff/laisense.toml channel --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wake_cold_ns | 445 | 445 | 445 |
| wake_warm_ns | 445 | 445 | 445 |
| wake_ns | 445 | 445 | 445 |
| transfer_error_pct | 0.0132 | 0.0842 | 0.2282 |
| word_error_lsb | 0.076 | 0.0953 | 0.1541 |
| idd_active_ua | 767.63 | 736.82 | 777.03 |
| sense_level_v | 0.5994 | 0.5301 | 0.6675 |
| sense_wake_min_v | 0.5653 | 0.4684 | 0.6429 |
| ibias_pin_v | 0.6197 | 0.673 | 0.5751 |
| cint_pf | 8.0389 | 9.0711 | 7.0691 |
| late_decisions | 0 | 0 | 0 |
| retime_margin_ns | 1.711 | 1.852 | 1.194 |
| sum_step_mv | 18.55 | 15.9 | 25.35 |
| CPU time of the run, s | 1048 | 1058 | 1071 |

- tt: row function_typ, met on the schematic: 0.076 LSB (at most 0.5) at tt
- tt: row function, met on the schematic: 0.076 LSB (at most 0.5) at tt
- tt: row transfer_error, met on the schematic: 0.0132 %FS (at most 2.5) at tt
- tt: row wakeup, met on the schematic: 445 ns (at most 1000) at tt
- tt: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at tt
- tt: row active_current, met on the schematic: 767.63 uA (at most 850) at tt
- ss_cold: row function_typ, met on the schematic: 0.0953 LSB (at most 0.5) at ss_cold
- ss_cold: row function, met on the schematic: 0.0953 LSB (at most 0.5) at ss_cold
- ss_cold: row transfer_error, met on the schematic: 0.0842 %FS (at most 2.5) at ss_cold
- ss_cold: row wakeup, met on the schematic: 445 ns (at most 1000) at ss_cold
- ss_cold: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at ss_cold
- ss_cold: row active_current, met on the schematic: 736.82 uA (at most 850) at ss_cold
- ff_hot: row function_typ, met on the schematic: 0.1541 LSB (at most 0.5) at ff_hot
- ff_hot: row function, met on the schematic: 0.1541 LSB (at most 0.5) at ff_hot
- ff_hot: row transfer_error, met on the schematic: 0.2282 %FS (at most 2.5) at ff_hot
- ff_hot: row wakeup, met on the schematic: 445 ns (at most 1000) at ff_hot
- ff_hot: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at ff_hot
- ff_hot: row active_current, met on the schematic: 777.03 uA (at most 850) at ff_hot

## mismatch

Command: `signoff sim signoff/laisense.toml mismatch --corner tt --out OUT --samples 0 --schematic`

| Figure | tt | ss_cold | ff_hot | tt mismatch |
|---|---|---|---|---|
| charge | -8.7805e-11 | -8.8538e-11 | -8.7463e-11 | -8.9508e-11..-8.6944e-11(sigma 5.83e-13) |
| cint_current | -5.0245e-07 | -5.6696e-07 | -4.4183e-07 | -5.0253e-07..-5.0239e-07(sigma 3e-11) |
| block_idac_ua | 99.986 | 99.806 | 100.19 | 98.742..101.17(sigma 0.577) |
| block_ifloor_ua | 5.0037 | 5.1232 | 4.856 | 4.8818..5.086(sigma 0.0471) |
| transfer_error_pct | 0.1659 | 0.7167 | 0.6332 | 0.0565..1.3512(sigma 0.342) |
| CPU time of the run, s | 10 | 11 | 9 | 446 |

- tt_30_samples: row transfer_error_mismatch, met on the schematic: 1.3512 %FS (at most 2.5) at tt sample 22; 30 values from 0.0565 to 1.3512

## sense

Command: `signoff sim signoff/laisense.toml sense --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sense_max | 0.60177 | 0.53279 | 0.66972 |
| sense_min | 0.59858 | 0.52929 | 0.66674 |
| sense_level_v | 0.59936..0.59936 | 0.53015..0.53015 | 0.66746..0.66746 |
| deviation_mv | 3.183 | 3.5013 | 2.981 |
| CPU time of the run, s | 29 | 41 | 31 |

- tt: row sense_deviation, met on the schematic: 3.183 mV (at most 15) at tt
- ss_cold: row sense_deviation, met on the schematic: 3.5013 mV (at most 15) at ss_cold
- ff_hot: row sense_deviation, met on the schematic: 2.981 mV (at most 15) at ff_hot

## noise

Command: `signoff sim signoff/laisense.toml noise --corner tt --out OUT --schematic`

| Figure | tt temp=27 | tt temp=85 | ss_cold temp=27 | ss_cold temp=85 | ff_hot temp=27 | ff_hot temp=85 |
|---|---|---|---|---|---|---|
| in_rms_na | 31.137 | 31.368 | 30.062 | 30.297 | 32.189 | 32.43 |
| filter_resistor_na | 15.88 | 15.732 | 15.639 | 15.489 | 15.969 | 15.825 |
| CPU time of the run, s | 4 |  | 4 |  | 4 |  |

- tt: row noise, met on the schematic: 31.3684 nA (at most 40) at tt temp=85; 2 values from 31.137 to 31.368
- tt: row noise_stretch, missed on the schematic: 31.3684 nA (at most 25) at tt temp=85; 2 values from 31.137 to 31.368, 2 outside
- ss_cold: row noise, met on the schematic: 30.2973 nA (at most 40) at ss_cold temp=85; 2 values from 30.062 to 30.297
- ss_cold: row noise_stretch, missed on the schematic: 30.2973 nA (at most 25) at ss_cold temp=85; 2 values from 30.062 to 30.297, 2 outside
- ff_hot: row noise, met on the schematic: 32.4298 nA (at most 40) at ff_hot temp=85; 2 values from 32.189 to 32.43
- ff_hot: row noise_stretch, missed on the schematic: 32.4298 nA (at most 25) at ff_hot temp=85; 2 values from 32.189 to 32.43, 2 outside

## powerdown

Command: `signoff sim signoff/laisense.toml powerdown --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| idd_total | -0.00010573 | -0.00010354 | -0.00010857 |
| isense | 0.0001052 | 0.000103 | 0.0001073 |
| vsense | 1.1196 | 0.90039 | 1.3303 |
| idd_ua | 0.5383 | 0.537 | 1.2695 |
| sense_pd_v | 1.1196 | 0.90039 | 1.3303 |
| CPU time of the run, s | 23 | 24 | 35 |

- tt: row powerdown_current, met on the schematic: 0.5383 uA (at most 2) at tt
- ss_cold: row powerdown_current, met on the schematic: 0.537 uA (at most 2) at ss_cold
- ff_hot: row powerdown_current, met on the schematic: 1.2695 uA (at most 2) at ff_hot

## stab_int

Command: `signoff sim signoff/laisense.toml stab_int --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| idd_int_ua_iin_0 | 476.34 | 466.47 | 481.06 |
| sum_v_iin_0 | 0.85387 | 0.76833 | 0.9391 |
| vint_v_iin_0 | 0.85387 | 0.76833 | 0.9391 |
| ugf | 1.648e+08..1.9035e+08 | 2.0171e+08..2.4946e+08 | 1.4782e+08..1.6336e+08 |
| phase_ugf | -116.62..-111.21 | -114.12..-112.72 | -121.13..-114.83 |
| gain_1k | 75.593..75.747 | 80.243..80.561 | 66.152..66.193 |
| pm_iin_0 | 68.788 | 67.195 | 65.175 |
| ugf_mhz_iin_0 | 190.35 | 249.46 | 163.36 |
| gain_1k_db_iin_0 | 75.747 | 80.561 | 66.193 |
| idd_int_ua_iin_20u | 476.34 | 466.48 | 481.06 |
| sum_v_iin_20u | 0.85387 | 0.76833 | 0.93909 |
| vint_v_iin_20u | 0.85387 | 0.76833 | 0.93909 |
| pm_iin_20u | 68.052 | 67.278 | 64.253 |
| ugf_mhz_iin_20u | 185.61 | 240.36 | 160.59 |
| gain_1k_db_iin_20u | 75.716 | 80.486 | 66.19 |
| idd_int_ua_iin_50u | 476.35 | 466.48 | 481.07 |
| sum_v_iin_50u | 0.85387 | 0.76833 | 0.93908 |
| vint_v_iin_50u | 0.85387 | 0.76833 | 0.93908 |
| pm_iin_50u | 66.667 | 67.137 | 62.569 |
| ugf_mhz_iin_50u | 178.04 | 226.17 | 156.1 |
| gain_1k_db_iin_50u | 75.677 | 80.403 | 66.184 |
| idd_int_ua_iin_100u | 476.36 | 466.49 | 481.08 |
| sum_v_iin_100u | 0.85386 | 0.76832 | 0.93907 |
| vint_v_iin_100u | 0.85386 | 0.76832 | 0.93907 |
| pm_iin_100u | 63.381 | 65.885 | 58.865 |
| ugf_mhz_iin_100u | 164.8 | 201.71 | 147.82 |
| gain_1k_db_iin_100u | 75.593 | 80.243 | 66.152 |
| pm_deg | 63.381 | 65.885 | 58.865 |
| CPU time of the run, s | 12 | 16 | 13 |

- tt: row pm_integrator, met on the schematic: 63.381 deg (at least 55) at tt
- ss_cold: row pm_integrator, met on the schematic: 65.8846 deg (at least 55) at ss_cold
- ff_hot: row pm_integrator, met on the schematic: 58.8655 deg (at least 55) at ff_hot

## stab_rgc

Command: `signoff sim signoff/laisense.toml stab_rgc --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ugf | 3.0778e+06..3.4449e+06 | 3.0604e+06..3.4523e+06 | 3.2231e+06..3.6095e+06 |
| phase_ugf | -110.07..-95.34 | -110.32..-94.12 | -111.39..-96.751 |
| gain_1k | 30.023..30.521 | 27.828..29.223 | 31.423..31.758 |
| pm_iin_0 | 69.93 | 69.676 | 68.606 |
| ugf_mhz_iin_0 | 3.0778 | 3.0604 | 3.2231 |
| gain_1k_db_iin_0 | 30.36 | 29.178 | 31.422 |
| pm_iin_5u | 76.297 | 77.367 | 74.395 |
| ugf_mhz_iin_5u | 3.2919 | 3.3183 | 3.4304 |
| gain_1k_db_iin_5u | 30.521 | 29.223 | 31.645 |
| pm_iin_20u | 81.421 | 82.657 | 79.685 |
| ugf_mhz_iin_20u | 3.4082 | 3.4281 | 3.5607 |
| gain_1k_db_iin_20u | 30.487 | 28.923 | 31.758 |
| pm_iin_50u | 83.651 | 84.844 | 82.139 |
| ugf_mhz_iin_50u | 3.4407 | 3.4523 | 3.6019 |
| gain_1k_db_iin_50u | 30.296 | 28.43 | 31.729 |
| pm_iin_100u | 84.66 | 85.88 | 83.249 |
| ugf_mhz_iin_100u | 3.4449 | 3.4522 | 3.6095 |
| gain_1k_db_iin_100u | 30.023 | 27.828 | 31.625 |
| pm_deg | 69.93 | 69.676 | 68.606 |
| CPU time of the run, s | 14 | 18 | 14 |

- tt: row pm_input, met on the schematic: 69.9303 deg (at least 55) at tt
- ss_cold: row pm_input, met on the schematic: 69.6757 deg (at least 55) at ss_cold
- ff_hot: row pm_input, met on the schematic: 68.6056 deg (at least 55) at ff_hot

## bias

Command: `signoff sim signoff/laisense.toml bias --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ibp_ua | 10.019 | 10.002 | 10.033 |
| ibo_ua | 10.007 | 9.9901 | 10.021 |
| idac_ua | 99.987 | 99.806 | 100.19 |
| sum_v | 0.85386 | 0.76832 | 0.93907 |
| CPU time of the run, s | 5 | 6 | 5 |

## supply

Command: `signoff sim signoff/laisense.toml supply --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply_ua_per_v_100k | 3.2863..3.2864 | 4.3623..4.3623 | 3.1719..3.1719 |
| supply_ua_per_v_1meg | 6.4191..6.4192 | 14.986..14.986 | 5.4305..5.4305 |
| supply_ua_per_v_2meg5 | 3.5503..3.5503 | 9.8433..9.8433 | 2.7645..2.7645 |
| supply_ua_per_v | 6.4192 | 14.986 | 5.4305 |
| CPU time of the run, s | 5 | 6 | 5 |

## idac_wake

Command: `signoff sim signoff/laisense.toml idac_wake --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| idac_final | 9.9967e-05 | 9.9736e-05 | 0.00010036 |
| release_sum | 2.0626e-07 | 2.0701e-07 | 2.0605e-07 |
| sum_high | 0.85464 | 0.76878 | 0.94035 |
| sum_low | 0.84568 | 0.75381 | 0.93016 |
| vref_level | 0.85391 | 0.76832 | 0.93934 |
| sum_excursion_mv | 8.2315 | 14.514 | 9.1842 |
| pgate_release | 0.56485 | 0.29026 | 0.82866 |
| pgate_final | 0.57149 | 0.29456 | 0.84026 |
| cycle_mean | 5.6147e-05..0.00035094 | 2.7634e-05..0.0002239 | 4.0329e-05..0.00041439 |
| idac_settle_ns | 475 | 750 | 725 |
| idac_final_ua | 99.967 | 99.736 | 100.36 |
| idac_error_400ns_pct | 0.50631 | 0.33076 | 1.7588 |
| pgate_release_mv | -6.6466 | -4.301 | -11.608 |
| sum_release_ns | 96.255 | 97.007 | 96.047 |
| CPU time of the run, s | 166 | 180 | 158 |

## stab_dump

Command: `signoff sim signoff/laisense.toml stab_dump --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dump_v_state_0 | 0.88872 | 0.80357 | 0.97582 |
| replica_offset_mv_state_0 | 4.3048 | 7.0505 | 4.1996 |
| ugf | 6.8506e+06..6.8551e+06 | 7.6978e+06..7.6997e+06 | 6.3037e+06..6.3087e+06 |
| phase_ugf | -95.063..-95.043 | -93.775..-93.745 | -95.093..-95.078 |
| gain_1k | 38.716 | 31.183 | 39.361 |
| pm_state_0 | 84.957 | 86.255 | 84.922 |
| ugf_mhz_state_0 | 6.8506 | 7.6978 | 6.3037 |
| gain_1k_db_state_0 | 38.717 | 31.183 | 39.361 |
| dump_v_state_1 | 0.809 | 0.73175 | 0.88878 |
| replica_offset_mv_state_1 | 4.3048 | 7.0505 | 4.1996 |
| pm_state_1 | 84.937 | 86.225 | 84.907 |
| ugf_mhz_state_1 | 6.8551 | 7.6997 | 6.3087 |
| gain_1k_db_state_1 | 38.717 | 31.183 | 39.361 |
| pm_deg | 84.937 | 86.225 | 84.907 |
| ugf_mhz | 6.8551 | 7.6997 | 6.3087 |
| CPU time of the run, s | 7 | 8 | 7 |

## swing

Command: `signoff sim signoff/laisense.toml swing --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vint_max_v | 1.2389 | 1.1261 | 1.3683 |
| vint_min_v | 0.47432 | 0.41149 | 0.51776 |
| limit_high_v | 1.3882 | 1.2599 | 1.4921 |
| limit_low_v | 0.33543 | 0.28589 | 0.38239 |
| margin_high_mv | 149.27 | 133.76 | 123.73 |
| margin_low_mv | 138.89 | 125.6 | 135.37 |
| sum_step_mv | 16.952 | 15.438 | 21.844 |
| sum_settled_mv | 9.2102 | 8.1624 | 11.028 |
| CPU time of the run, s | 183 | 209 | 173 |

## Failures

None.
