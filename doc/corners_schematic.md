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
| transfer_error_pct | 0.02 | 0.0729 | 0.1895 |
| word_error_lsb | 0.076 | 0.0808 | 0.0959 |
| idd_active_ua | 767.82 | 737.52 | 778.09 |
| sense_level_v | 0.5994 | 0.5301 | 0.6675 |
| sense_wake_min_v | 0.5625 | 0.4668 | 0.6389 |
| ibias_pin_v | 0.6197 | 0.673 | 0.5751 |
| cint_pf | 8.0389 | 9.0711 | 7.0691 |
| late_decisions | 0 | 0 | 0 |
| retime_margin_ns | 1.705 | 1.962 | 1.19 |
| sum_step_mv | 18.62 | 15.93 | 25.32 |
| CPU time of the run, s | 1182 | 1186 | 1204 |

- tt: row function_typ, met on the schematic: 0.076 LSB (at most 0.5) at tt
- tt: row function, met on the schematic: 0.076 LSB (at most 0.5) at tt
- tt: row transfer_error, met on the schematic: 0.02 %FS (at most 2.5) at tt
- tt: row wakeup, met on the schematic: 445 ns (at most 1000) at tt
- tt: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at tt
- tt: row active_current, met on the schematic: 767.82 uA (at most 850) at tt
- ss_cold: row function_typ, met on the schematic: 0.0808 LSB (at most 0.5) at ss_cold
- ss_cold: row function, met on the schematic: 0.0808 LSB (at most 0.5) at ss_cold
- ss_cold: row transfer_error, met on the schematic: 0.0729 %FS (at most 2.5) at ss_cold
- ss_cold: row wakeup, met on the schematic: 445 ns (at most 1000) at ss_cold
- ss_cold: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at ss_cold
- ss_cold: row active_current, met on the schematic: 737.52 uA (at most 850) at ss_cold
- ff_hot: row function_typ, met on the schematic: 0.0959 LSB (at most 0.5) at ff_hot
- ff_hot: row function, met on the schematic: 0.0959 LSB (at most 0.5) at ff_hot
- ff_hot: row transfer_error, met on the schematic: 0.1895 %FS (at most 2.5) at ff_hot
- ff_hot: row wakeup, met on the schematic: 445 ns (at most 1000) at ff_hot
- ff_hot: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at ff_hot
- ff_hot: row active_current, met on the schematic: 778.09 uA (at most 850) at ff_hot

## mismatch

Command: `signoff sim signoff/laisense.toml mismatch --corner tt --out OUT --samples 0 --schematic`

| Figure | tt | ss_cold | ff_hot | tt mismatch |
|---|---|---|---|---|
| charge | -8.8019e-11 | -8.9052e-11 | -8.7203e-11 | -8.9591e-11..-8.6938e-11(sigma 5.75e-13) |
| cint_current | -5.0245e-07 | -5.6696e-07 | -4.4183e-07 | -5.0253e-07..-5.0239e-07(sigma 3e-11) |
| block_idac_ua | 99.986 | 99.806 | 100.19 | 98.742..101.17(sigma 0.577) |
| block_ifloor_ua | 5.0037 | 5.1232 | 4.856 | 4.8818..5.086(sigma 0.0471) |
| transfer_error_pct | 0.062 | 0.7443 | 0.6514 | 0.0598..1.4399(sigma 0.351) |
| CPU time of the run, s | 34 | 32 | 37 | 1286 |

- tt_30_samples: row transfer_error_mismatch, met on the schematic: 1.4399 %FS (at most 2.5) at tt sample 22; 30 values from 0.0598 to 1.4399

## sense

Command: `signoff sim signoff/laisense.toml sense --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sense_max | 0.60177 | 0.53279 | 0.66972 |
| sense_min | 0.59858 | 0.52929 | 0.66674 |
| sense_level_v | 0.59936..0.59936 | 0.53015..0.53015 | 0.66746..0.66746 |
| deviation_mv | 3.183 | 3.5013 | 2.981 |
| CPU time of the run, s | 49 | 47 | 45 |

- tt: row sense_deviation, met on the schematic: 3.183 mV (at most 15) at tt
- ss_cold: row sense_deviation, met on the schematic: 3.5013 mV (at most 15) at ss_cold
- ff_hot: row sense_deviation, met on the schematic: 2.981 mV (at most 15) at ff_hot

## noise

Command: `signoff sim signoff/laisense.toml noise --corner tt --out OUT --schematic`

| Figure | tt temp=27 | tt temp=85 | ss_cold temp=27 | ss_cold temp=85 | ff_hot temp=27 | ff_hot temp=85 |
|---|---|---|---|---|---|---|
| in_rms_na | 31.137 | 31.369 | 30.062 | 30.297 | 32.19 | 32.43 |
| filter_resistor_na | 15.88 | 15.732 | 15.639 | 15.489 | 15.969 | 15.825 |
| CPU time of the run, s | 6 |  | 6 |  | 6 |  |

- tt: row noise, met on the schematic: 31.3686 nA (at most 40) at tt temp=85; 2 values from 31.137 to 31.369
- tt: row noise_stretch, missed on the schematic: 31.3686 nA (at most 25) at tt temp=85; 2 values from 31.137 to 31.369, 2 outside
- ss_cold: row noise, met on the schematic: 30.2975 nA (at most 40) at ss_cold temp=85; 2 values from 30.062 to 30.297
- ss_cold: row noise_stretch, missed on the schematic: 30.2975 nA (at most 25) at ss_cold temp=85; 2 values from 30.062 to 30.297, 2 outside
- ff_hot: row noise, met on the schematic: 32.43 nA (at most 40) at ff_hot temp=85; 2 values from 32.19 to 32.43
- ff_hot: row noise_stretch, missed on the schematic: 32.43 nA (at most 25) at ff_hot temp=85; 2 values from 32.19 to 32.43, 2 outside

## powerdown

Command: `signoff sim signoff/laisense.toml powerdown --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| idd_total | -0.00010573 | -0.00010354 | -0.00010857 |
| isense | 0.0001052 | 0.000103 | 0.0001073 |
| vsense | 1.1196 | 0.90039 | 1.3303 |
| idd_ua | 0.5383 | 0.537 | 1.2695 |
| sense_pd_v | 1.1196 | 0.90039 | 1.3303 |
| CPU time of the run, s | 40 | 41 | 42 |

- tt: row powerdown_current, met on the schematic: 0.5383 uA (at most 2) at tt
- ss_cold: row powerdown_current, met on the schematic: 0.537 uA (at most 2) at ss_cold
- ff_hot: row powerdown_current, met on the schematic: 1.2695 uA (at most 2) at ff_hot

## stab_int

Command: `signoff sim signoff/laisense.toml stab_int --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| idd_int_ua_iin_0 | 476.79 | 467.02 | 481.47 |
| sum_v_iin_0 | 0.85387 | 0.76833 | 0.9391 |
| vint_v_iin_0 | 0.85387 | 0.76833 | 0.9391 |
| ugf | 1.6481e+08..1.9037e+08 | 2.0173e+08..2.4951e+08 | 1.4781e+08..1.6336e+08 |
| phase_ugf | -116.6..-111.2 | -114.11..-112.72 | -121.11..-114.8 |
| gain_1k | 75.593..75.747 | 80.243..80.561 | 66.153..66.194 |
| pm_iin_0 | 68.803 | 67.197 | 65.198 |
| ugf_mhz_iin_0 | 190.37 | 249.51 | 163.36 |
| gain_1k_db_iin_0 | 75.747 | 80.561 | 66.194 |
| idd_int_ua_iin_20u | 476.79 | 467.02 | 481.48 |
| sum_v_iin_20u | 0.85387 | 0.76833 | 0.93909 |
| vint_v_iin_20u | 0.85387 | 0.76833 | 0.93909 |
| pm_iin_20u | 68.068 | 67.281 | 64.276 |
| ugf_mhz_iin_20u | 185.62 | 240.4 | 160.59 |
| gain_1k_db_iin_20u | 75.716 | 80.486 | 66.191 |
| idd_int_ua_iin_50u | 476.8 | 467.02 | 481.48 |
| sum_v_iin_50u | 0.85387 | 0.76833 | 0.93908 |
| vint_v_iin_50u | 0.85387 | 0.76833 | 0.93908 |
| pm_iin_50u | 66.684 | 67.142 | 62.592 |
| ugf_mhz_iin_50u | 178.05 | 226.21 | 156.09 |
| gain_1k_db_iin_50u | 75.677 | 80.403 | 66.185 |
| idd_int_ua_iin_100u | 476.81 | 467.03 | 481.49 |
| sum_v_iin_100u | 0.85386 | 0.76832 | 0.93907 |
| vint_v_iin_100u | 0.85386 | 0.76832 | 0.93907 |
| pm_iin_100u | 63.398 | 65.894 | 58.888 |
| ugf_mhz_iin_100u | 164.81 | 201.73 | 147.81 |
| gain_1k_db_iin_100u | 75.593 | 80.243 | 66.153 |
| pm_deg | 63.398 | 65.894 | 58.888 |
| CPU time of the run, s | 15 | 13 | 12 |

- tt: row pm_integrator, met on the schematic: 63.3985 deg (at least 55) at tt
- ss_cold: row pm_integrator, met on the schematic: 65.8944 deg (at least 55) at ss_cold
- ff_hot: row pm_integrator, met on the schematic: 58.8883 deg (at least 55) at ff_hot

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
| CPU time of the run, s | 20 | 16 | 16 |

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
| CPU time of the run, s | 5 | 5 | 5 |

## supply

Command: `signoff sim signoff/laisense.toml supply --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply_ua_per_v_100k | 3.2867..3.2867 | 4.3628..4.3628 | 3.1722..3.1722 |
| supply_ua_per_v_1meg | 6.412..6.412 | 14.981..14.981 | 5.4226..5.4227 |
| supply_ua_per_v_2meg5 | 3.5227..3.5227 | 9.8342..9.8342 | 2.7221..2.7221 |
| supply_ua_per_v | 6.412 | 14.981 | 5.4226 |
| CPU time of the run, s | 6 | 5 | 6 |

## idac_wake

Command: `signoff sim signoff/laisense.toml idac_wake --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| idac_final | 9.9967e-05 | 9.9736e-05 | 0.00010036 |
| release_sum | 2.0628e-07 | 2.0706e-07 | 2.0606e-07 |
| sum_high | 0.85464 | 0.76878 | 0.94035 |
| sum_low | 0.84564 | 0.75397 | 0.93003 |
| vref_level | 0.85391 | 0.76832 | 0.93934 |
| sum_excursion_mv | 8.2747 | 14.357 | 9.3106 |
| pgate_release | 0.56486 | 0.29029 | 0.82866 |
| pgate_final | 0.5715 | 0.29456 | 0.84026 |
| cycle_mean | 5.6147e-05..0.00023921 | 2.723e-05..0.00013671 | 4.0359e-05..0.00028201 |
| idac_settle_ns | 475 | 750 | 725 |
| idac_final_ua | 99.967 | 99.736 | 100.36 |
| idac_error_400ns_pct | 0.5066 | 0.33595 | 1.7588 |
| pgate_release_mv | -6.6348 | -4.2727 | -11.607 |
| sum_release_ns | 96.275 | 97.06 | 96.06 |
| CPU time of the run, s | 202 | 223 | 198 |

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
| CPU time of the run, s | 7 | 7 | 6 |

## swing

Command: `signoff sim signoff/laisense.toml swing --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vint_max_v | 1.2343 | 1.1251 | 1.3633 |
| vint_min_v | 0.47388 | 0.41416 | 0.52092 |
| limit_high_v | 1.5287 | 1.3851 | 1.6463 |
| limit_low_v | 0.18805 | 0.15252 | 0.22369 |
| margin_high_mv | 294.36 | 259.96 | 283.09 |
| margin_low_mv | 285.83 | 261.64 | 297.23 |
| sum_step_mv | 17.048 | 15.042 | 21.873 |
| sum_settled_mv | 9.2248 | 8.1585 | 11.054 |
| CPU time of the run, s | 330 | 394 | 338 |

## Failures

None.
