# Corner runs

This file is written by `make corners` (tools/sweep.py). It holds every figure that each bench printed at tt, ss_cold and ff_hot, and the worst of 30 mismatch samples at tt, from `signoff sim` on the schematic (or the extracted core where the configuration gives its layout). The row lines are signoff's own.

These runs simulate the schematic of every block, the drawn core included (`--schematic`).

## model

Command: `signoff sim signoff/laisense.toml model --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cpu_s | 374 | 397 | 384 |
| wall_s | 410 | 427 | 409 |
| agreement_pct | 0.0583 | 0.0676 | 0.1658 |
| CPU time of the run, s | 377 | 399 | 386 |

- tt: row model_agreement, met on the schematic: 0.0583 %FS (at most 0.5) at tt
- ss_cold: row model_agreement, met on the schematic: 0.0676 %FS (at most 0.5) at ss_cold
- ff_hot: row model_agreement, met on the schematic: 0.1658 %FS (at most 0.5) at ff_hot

## channel

Command: `signoff sim signoff/laisense.toml channel --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wake_cold_ns | 445 | 445 | 445 |
| wake_warm_ns | 445 | 445 | 445 |
| wake_ns | 445 | 445 | 445 |
| transfer_error_pct | 0.0529 | 0.115 | 0.1803 |
| word_error_lsb | 0.0489 | 0.0442 | 0.0449 |
| idd_active_ua | 720.78 | 634.98 | 774.93 |
| sense_level_v | 0.5994 | 0.5301 | 0.6675 |
| sense_wake_min_v | 0.5603 | 0.4718 | 0.6354 |
| ibias_pin_v | 0.6197 | 0.673 | 0.5751 |
| cint_pf | 8.0389 | 9.0711 | 7.0691 |
| late_decisions | 0 | 0 | 0 |
| retime_margin_ns | 1.666 | 1.82 | 1.18 |
| sum_step_mv | 20.51 | 19.55 | 26.24 |
| CPU time of the run, s | 370 | 364 | 337 |

- tt: row function_typ, met on the schematic: 0.0489 LSB (at most 0.5) at tt
- tt: row function, met on the schematic: 0.0489 LSB (at most 0.5) at tt
- tt: row transfer_error, met on the schematic: 0.0529 %FS (at most 2.5) at tt
- tt: row wakeup, met on the schematic: 445 ns (at most 1000) at tt
- tt: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at tt
- tt: row active_current, met on the schematic: 720.78 uA (at most 850) at tt
- ss_cold: row function_typ, met on the schematic: 0.0442 LSB (at most 0.5) at ss_cold
- ss_cold: row function, met on the schematic: 0.0442 LSB (at most 0.5) at ss_cold
- ss_cold: row transfer_error, met on the schematic: 0.115 %FS (at most 2.5) at ss_cold
- ss_cold: row wakeup, met on the schematic: 445 ns (at most 1000) at ss_cold
- ss_cold: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at ss_cold
- ss_cold: row active_current, met on the schematic: 634.98 uA (at most 850) at ss_cold
- ff_hot: row function_typ, met on the schematic: 0.0449 LSB (at most 0.5) at ff_hot
- ff_hot: row function, met on the schematic: 0.0449 LSB (at most 0.5) at ff_hot
- ff_hot: row transfer_error, met on the schematic: 0.1803 %FS (at most 2.5) at ff_hot
- ff_hot: row wakeup, met on the schematic: 445 ns (at most 1000) at ff_hot
- ff_hot: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at ff_hot
- ff_hot: row active_current, met on the schematic: 774.93 uA (at most 850) at ff_hot

## mismatch

Command: `signoff sim signoff/laisense.toml mismatch --corner tt --out OUT --samples 0 --schematic`

| Figure | tt | ss_cold | ff_hot | tt mismatch |
|---|---|---|---|---|
| charge | -8.8019e-11 | -8.9052e-11 | -8.7203e-11 | -8.9591e-11..-8.6938e-11(sigma 5.75e-13) |
| cint_current | -5.0245e-07 | -5.6696e-07 | -4.4183e-07 | -5.0253e-07..-5.0239e-07(sigma 3e-11) |
| block_idac_ua | 99.986 | 99.806 | 100.19 | 98.742..101.17(sigma 0.577) |
| block_ifloor_ua | 5.0037 | 5.1232 | 4.856 | 4.8818..5.086(sigma 0.0471) |
| transfer_error_pct | 0.051 | 0.0778 | 0.3218 | 0.03..1.1434(sigma 0.33) |
| CPU time of the run, s | 14 | 15 | 14 | 428 |

- tt_30_samples: row transfer_error_mismatch, met on the schematic: 1.1434 %FS (at most 2.5) at tt sample 5; 30 values from 0.03 to 1.1434

## sense

Command: `signoff sim signoff/laisense.toml sense --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sense_max | 0.60177 | 0.53279 | 0.66972 |
| sense_min | 0.59858 | 0.52929 | 0.66674 |
| sense_level_v | 0.59936..0.59936 | 0.53015..0.53015 | 0.66747..0.66747 |
| deviation_mv | 3.183 | 3.5013 | 2.9811 |
| CPU time of the run, s | 24 | 28 | 24 |

- tt: row sense_deviation, met on the schematic: 3.183 mV (at most 15) at tt
- ss_cold: row sense_deviation, met on the schematic: 3.5013 mV (at most 15) at ss_cold
- ff_hot: row sense_deviation, met on the schematic: 2.9811 mV (at most 15) at ff_hot

## noise

Command: `signoff sim signoff/laisense.toml noise --corner tt --out OUT --schematic`

| Figure | tt temp=27 | tt temp=85 | ss_cold temp=27 | ss_cold temp=85 | ff_hot temp=27 | ff_hot temp=85 |
|---|---|---|---|---|---|---|
| in_rms_na | 31.135 | 31.367 | 30.06 | 30.295 | 32.188 | 32.429 |
| filter_resistor_na | 15.88 | 15.732 | 15.639 | 15.489 | 15.969 | 15.825 |
| CPU time of the run, s | 4 |  | 4 |  | 4 |  |

- tt: row noise, met on the schematic: 31.3667 nA (at most 40) at tt temp=85; 2 values from 31.135 to 31.367
- tt: row noise_stretch, missed on the schematic: 31.3667 nA (at most 25) at tt temp=85; 2 values from 31.135 to 31.367, 2 outside
- ss_cold: row noise, met on the schematic: 30.2954 nA (at most 40) at ss_cold temp=85; 2 values from 30.06 to 30.295
- ss_cold: row noise_stretch, missed on the schematic: 30.2954 nA (at most 25) at ss_cold temp=85; 2 values from 30.06 to 30.295, 2 outside
- ff_hot: row noise, met on the schematic: 32.4286 nA (at most 40) at ff_hot temp=85; 2 values from 32.188 to 32.429
- ff_hot: row noise_stretch, missed on the schematic: 32.4286 nA (at most 25) at ff_hot temp=85; 2 values from 32.188 to 32.429, 2 outside

## powerdown

Command: `signoff sim signoff/laisense.toml powerdown --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| idd_total | -0.00010573 | -0.00010354 | -0.00010862 |
| isense | 0.0001052 | 0.000103 | 0.0001073 |
| vsense | 1.1196 | 0.90039 | 1.3303 |
| idd_ua | 0.5386 | 0.537 | 1.3159 |
| sense_pd_v | 1.1196 | 0.90039 | 1.3303 |
| CPU time of the run, s | 13 | 13 | 15 |

- tt: row powerdown_current, met on the schematic: 0.5386 uA (at most 2) at tt
- ss_cold: row powerdown_current, met on the schematic: 0.537 uA (at most 2) at ss_cold
- ff_hot: row powerdown_current, met on the schematic: 1.3159 uA (at most 2) at ff_hot

## stab_int

Command: `signoff sim signoff/laisense.toml stab_int --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vint_v_sum_low_iin_0 | 0.40418 | 0.31842 | 0.49056 |
| ugf | 8.539e+07..1.1123e+08 | 9.5245e+07..1.4681e+08 | 7.7207e+07..8.815e+07 |
| phase_ugf | -98.798..-92.467 | -99.609..-94.595 | -101.17..-96.042 |
| gain_1k | 70.614..78.867 | 75.881..83.162 | 46.676..62.007 |
| pm_sum_low_iin_0 | 87.533 | 85.405 | 83.395 |
| ugf_mhz_sum_low_iin_0 | 111.23 | 146.81 | 88.15 |
| vint_v_sum_low_iin_20u | 0.40417 | 0.31841 | 0.49053 |
| pm_sum_low_iin_20u | 87.1 | 85.322 | 83.16 |
| ugf_mhz_sum_low_iin_20u | 108.64 | 139.91 | 86.975 |
| vint_v_sum_low_iin_50u | 0.40417 | 0.31841 | 0.4905 |
| pm_sum_low_iin_50u | 86.214 | 84.84 | 82.554 |
| ugf_mhz_sum_low_iin_50u | 104.55 | 129.5 | 85.118 |
| vint_v_sum_low_iin_100u | 0.40416 | 0.3184 | 0.49042 |
| pm_sum_low_iin_100u | 84.427 | 83.347 | 81.293 |
| ugf_mhz_sum_low_iin_100u | 97.861 | 113.1 | 82.229 |
| vint_v_sum_low_iin_120u | 0.40416 | 0.3184 | 0.49039 |
| pm_sum_low_iin_120u | 83.707 | 82.624 | 80.78 |
| ugf_mhz_sum_low_iin_120u | 95.209 | 107.31 | 81.087 |
| vint_v_sum_mid_iin_0 | 0.85416 | 0.7684 | 0.94031 |
| idd_int_ua_sum | 406.55 | 341.23 | 457.57 |
| sum_v_sum | 0.85416 | 0.7684 | 0.94031 |
| pm_sum_mid_iin_0 | 86.754 | 84.817 | 83.683 |
| ugf_mhz_sum_mid_iin_0 | 106.72 | 136.81 | 87.249 |
| vint_v_sum_mid_iin_20u | 0.85415 | 0.7684 | 0.94028 |
| pm_sum_mid_iin_20u | 86.461 | 84.865 | 83.567 |
| ugf_mhz_sum_mid_iin_20u | 103.88 | 129.85 | 85.852 |
| vint_v_sum_mid_iin_50u | 0.85415 | 0.7684 | 0.94022 |
| pm_sum_mid_iin_50u | 85.81 | 84.6 | 83.143 |
| ugf_mhz_sum_mid_iin_50u | 99.615 | 119.87 | 83.767 |
| vint_v_sum_mid_iin_100u | 0.85414 and 70 more | 0.76839 and 70 more | 0.94011 and 70 more |
| CPU time of the run, s | 35 | 41 | 37 |

- tt: row pm_integrator, met on the schematic: 81.2021 deg (at least 55) at tt
- tt: row pm_integrator_sum, met on the schematic: 83.7067 deg (at least 55) at tt
- tt: row pm_integrator_dump, met on the schematic: 81.2021 deg (at least 55) at tt
- ss_cold: row pm_integrator, met on the schematic: 80.3908 deg (at least 55) at ss_cold
- ss_cold: row pm_integrator_sum, met on the schematic: 82.6243 deg (at least 55) at ss_cold
- ss_cold: row pm_integrator_dump, met on the schematic: 80.3908 deg (at least 55) at ss_cold
- ff_hot: row pm_integrator, met on the schematic: 78.8305 deg (at least 55) at ff_hot
- ff_hot: row pm_integrator_sum, met on the schematic: 80.7798 deg (at least 55) at ff_hot
- ff_hot: row pm_integrator_dump, met on the schematic: 78.8305 deg (at least 55) at ff_hot

## stab_rgc

Command: `signoff sim signoff/laisense.toml stab_rgc --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ugf | 3.0775e+06..3.4447e+06 | 3.0601e+06..3.4521e+06 | 3.2228e+06..3.6095e+06 |
| phase_ugf | -110.07..-95.352 | -110.33..-94.131 | -111.4..-96.767 |
| gain_1k | 30.023..30.521 | 27.828..29.223 | 31.421..31.756 |
| pm_iin_0 | 69.925 | 69.672 | 68.598 |
| ugf_mhz_iin_0 | 3.0775 | 3.0601 | 3.2228 |
| gain_1k_db_iin_0 | 30.36 | 29.178 | 31.421 |
| pm_iin_5u | 76.289 | 77.36 | 74.384 |
| ugf_mhz_iin_5u | 3.2915 | 3.318 | 3.4301 |
| gain_1k_db_iin_5u | 30.521 | 29.223 | 31.644 |
| pm_iin_20u | 81.411 | 82.648 | 79.671 |
| ugf_mhz_iin_20u | 3.408 | 3.4278 | 3.5605 |
| gain_1k_db_iin_20u | 30.487 | 28.923 | 31.756 |
| pm_iin_50u | 83.64 | 84.835 | 82.124 |
| ugf_mhz_iin_50u | 3.4404 | 3.4521 | 3.6019 |
| gain_1k_db_iin_50u | 30.296 | 28.43 | 31.727 |
| pm_iin_100u | 84.648 | 85.869 | 83.233 |
| ugf_mhz_iin_100u | 3.4447 | 3.452 | 3.6095 |
| gain_1k_db_iin_100u | 30.023 | 27.828 | 31.623 |
| pm_deg | 69.925 | 69.672 | 68.598 |
| CPU time of the run, s | 6 | 8 | 7 |

- tt: row pm_input, met on the schematic: 69.9252 deg (at least 55) at tt
- ss_cold: row pm_input, met on the schematic: 69.6719 deg (at least 55) at ss_cold
- ff_hot: row pm_input, met on the schematic: 68.5981 deg (at least 55) at ff_hot

## bias

Command: `signoff sim signoff/laisense.toml bias --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ibp_ua | 10.019 | 10.002 | 10.033 |
| ibo_ua | 10.007 | 9.9901 | 10.021 |
| idac_ua | 99.987 | 99.806 | 100.19 |
| sum_v | 0.85414 | 0.76839 | 0.94011 |
| CPU time of the run, s | 2 | 2 | 2 |

## supply

Command: `signoff sim signoff/laisense.toml supply --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply_ua_per_v_100k | 3.2858..3.2858 | 4.3622..4.3622 | 3.1715 |
| supply_ua_per_v_1meg | 6.4766..6.4766 | 15.039..15.039 | 5.4768..5.4768 |
| supply_ua_per_v_2meg5 | 3.9026..3.9026 | 10.223..10.223 | 2.9283..2.9283 |
| supply_ua_per_v | 6.4766 | 15.039 | 5.4768 |
| CPU time of the run, s | 3 | 2 | 3 |

## idac_wake

Command: `signoff sim signoff/laisense.toml idac_wake --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| idac_final | 9.9968e-05 | 9.9738e-05 | 0.00010036 |
| release_sum | 2.0632e-07 | 2.0716e-07 | 2.0609e-07 |
| sum_high | 0.85485 | 0.76884 | 0.94115 |
| sum_low | 0.84483 | 0.75415 | 0.92996 |
| vref_level | 0.85391 | 0.76832 | 0.93934 |
| sum_excursion_mv | 9.0769 | 14.177 | 9.3767 |
| pgate_release | 0.56472 | 0.29008 | 0.82855 |
| pgate_final | 0.57149 | 0.29456 | 0.84026 |
| cycle_mean | 7.1211e-05..0.00011009 | 8.2338e-05..0.00011124 | 6.7629e-05..0.00011594 |
| idac_settle_ns | 475 | 675 | 725 |
| idac_final_ua | 99.968 | 99.738 | 100.36 |
| idac_error_400ns_pct | 0.59886 | 0.26147 | 1.8273 |
| pgate_release_mv | -6.7703 | -4.4856 | -11.716 |
| sum_release_ns | 96.316 | 97.157 | 96.09 |
| CPU time of the run, s | 46 | 57 | 48 |

## stab_dump

Command: `signoff sim signoff/laisense.toml stab_dump --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dump_v_state_0 | 0.88872 | 0.80357 | 0.97582 |
| replica_offset_mv_state_0 | 4.3048 | 7.0505 | 4.1996 |
| ugf | 6.8501e+06..6.8546e+06 | 7.6973e+06..7.6991e+06 | 6.3033e+06..6.3082e+06 |
| phase_ugf | -95.063..-95.043 | -93.775..-93.745 | -95.092..-95.077 |
| gain_1k | 38.716 | 31.183 | 39.361 |
| pm_state_0 | 84.957 | 86.255 | 84.923 |
| ugf_mhz_state_0 | 6.8501 | 7.6973 | 6.3033 |
| gain_1k_db_state_0 | 38.717 | 31.183 | 39.361 |
| dump_v_state_1 | 0.809 | 0.73175 | 0.88878 |
| replica_offset_mv_state_1 | 4.3048 | 7.0505 | 4.1996 |
| pm_state_1 | 84.937 | 86.225 | 84.908 |
| ugf_mhz_state_1 | 6.8546 | 7.6991 | 6.3082 |
| gain_1k_db_state_1 | 38.717 | 31.183 | 39.361 |
| pm_deg | 84.937 | 86.225 | 84.908 |
| ugf_mhz | 6.8546 | 7.6991 | 6.3082 |
| CPU time of the run, s | 3 | 4 | 4 |

## swing

Command: `signoff sim signoff/laisense.toml swing --corner tt --out OUT --schematic`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vint_max_v | 1.2353 | 1.1285 | 1.3632 |
| vint_min_v | 0.46969 | 0.40876 | 0.51743 |
| limit_high_v | 1.5295 | 1.3848 | 1.6482 |
| limit_low_v | 0.18752 | 0.15277 | 0.22557 |
| margin_high_mv | 294.13 | 256.25 | 284.95 |
| margin_low_mv | 282.17 | 255.99 | 291.86 |
| sum_step_mv | 19.561 | 19.341 | 24.727 |
| sum_settled_mv | 18.131 | 16.091 | 22.945 |
| CPU time of the run, s | 87 | 106 | 101 |

## rtl

Command: `signoff sim signoff/laisense.toml rtl --corner tt --out OUT --schematic`

| Figure | tt |
|---|---|
| window_ends | 180 |
| checks | 3044 |
| failures | 0 |
| CPU time of the run, s | 1 |

- tt: row logic_bench, met: 0 (at most 0) at tt

## reset

Command: `signoff sim signoff/laisense.toml reset --corner tt --out OUT --schematic`

| Figure | tt |
|---|---|
| samples | 3400 |
| unknown_registers | 0 |
| unknown_outputs | 0 |
| CPU time of the run, s | 1 |

- tt: row logic_reset, met: 0 (at most 0) at tt

## flow

Command: `signoff sim signoff/laisense.toml flow --corner tt --out OUT --schematic`

| Figure | tt |
|---|---|
| route_violations | 0 |
| setup_slack_ns | 4.5307 |
| hold_slack_ns | 0.1562 |
| cell_count | 55 |
| area_um2 | 713.18 |
| CPU time of the run, s | 76 |

- tt: row flow_routing, met: 0 (at most 0) at tt
- tt: row flow_setup, met: 4.5307 ns (at least 0) at tt
- tt: row flow_hold, met: 0.1562 ns (at least 0) at tt

## Failures

None.
