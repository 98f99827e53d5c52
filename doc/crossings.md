# Crossings of the ranges

This file is written by `make crossings` (tools/sweep.py). Each block's short bench and the channel ran once at the crossings of the ranges below, outside CI, with `signoff sim` on benches/records.toml. The row lines are signoff's own, judged against the same limits.

These runs simulate Magic's extraction of the drawn core, laisense_core, through its layout key in signoff/laisense.toml (which benches/records.toml includes), and every other block as a schematic. signoff's row lines read "on the schematic" in every `signoff sim` run; the cells that a run simulated as schematics are the ones it names after "Schematic of" in its log.

| Crossing | Corner | Conditions |
|---|---|---|
| slow_cold | ss_cold_rc_nominal | ss, 1.62 V, -40 C, res and cap typical |
| fast_hot_low_supply | ff_hot vdd=1.62 | ff, 1.62 V, 85 C, res and cap low |
| slow_passives_low | ss_rc_low | ss, 1.62 V, -40 C, res and cap low |
| fast_passives_high | ff_rc_high | ff, 1.98 V, 85 C, res and cap high |

## bias

Command: `signoff sim benches/records.toml bias --corner ss_cold_rc_nominal --out OUT`

| Figure | ss_cold_rc_nominal | ff_hot vdd=1.62 | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| ibp_ua | 10.002 | 10.024 | 10.002 | 10.033 |
| ibo_ua | 9.9901 | 10.01 | 9.9901 | 10.021 |
| idac_ua | 99.813 | 100 | 99.813 | 100.18 |
| sum_v | 0.76817 | 0.76886 | 0.7679 | 0.9404 |
| CPU time of the run, s | 6 | 6 | 6 | 7 |

## sense

Command: `signoff sim benches/records.toml sense --corner ss_cold_rc_nominal --out OUT`

| Figure | ss_cold_rc_nominal | ff_hot vdd=1.62 | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| sense_max | 0.53376 | 0.54575 | 0.53421 | 0.67224 |
| sense_min | 0.53027 | 0.5413 | 0.53102 | 0.66891 |
| sense_level_v | 0.53118..0.53118 | 0.54249..0.54249 | 0.53185..0.53185 | 0.66976..0.66976 |
| deviation_mv | 3.4898 | 4.4461 | 3.1906 | 3.33 |
| CPU time of the run, s | 42 | 28 | 41 | 39 |

- slow_cold: row sense_deviation, met on the schematic: 3.4898 mV (at most 15) at ss_cold_rc_nominal
- fast_hot_low_supply: row sense_deviation, met on the schematic: 4.4461 mV (at most 15) at ff_hot vdd=1.62
- slow_passives_low: row sense_deviation, met on the schematic: 3.1906 mV (at most 15) at ss_rc_low
- fast_passives_high: row sense_deviation, met on the schematic: 3.33 mV (at most 15) at ff_rc_high

## stab_rgc

Command: `signoff sim benches/records.toml stab_rgc --corner ss_cold_rc_nominal --out OUT`

| Figure | ss_cold_rc_nominal | ff_hot vdd=1.62 | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| ugf | 3.1102e+06..3.4457e+06 | 2.6826e+06..2.9792e+06 | 3.3883e+06..3.7836e+06 | 2.5553e+06..2.7736e+06 |
| phase_ugf | -109.82..-94.768 | -110.12..-95.414 | -111.85..-95.746 | -106.24..-95.471 |
| gain_1k | 27.135..29.368 | 26.825..29.281 | 27.927..30.18 | 30.118..30.457 |
| pm_iin_0 | 70.185 | 69.877 | 68.146 | 73.759 |
| ugf_mhz_iin_0 | 3.1102 | 2.6826 | 3.3883 | 2.5553 |
| gain_1k_db_iin_0 | 29.368 | 29.281 | 30.18 | 30.314 |
| pm_iin_5u | 76.919 | 75.856 | 75.291 | 77.922 |
| ugf_mhz_iin_5u | 3.3233 | 2.8635 | 3.6404 | 2.6651 |
| gain_1k_db_iin_5u | 29.22 | 29.173 | 30.029 | 30.446 |
| pm_iin_20u | 81.925 | 80.948 | 80.708 | 81.792 |
| ugf_mhz_iin_20u | 3.4232 | 2.9604 | 3.7564 | 2.7434 |
| gain_1k_db_iin_20u | 28.684 | 28.626 | 29.489 | 30.457 |
| pm_iin_50u | 84.128 | 83.338 | 83.084 | 83.654 |
| ugf_mhz_iin_50u | 3.4457 | 2.9792 | 3.7836 | 2.7692 |
| gain_1k_db_iin_50u | 27.958 | 27.803 | 28.757 | 30.327 |
| pm_iin_100u | 85.232 | 84.586 | 84.254 | 84.529 |
| ugf_mhz_iin_100u | 3.4445 | 2.97 | 3.7829 | 2.7736 |
| gain_1k_db_iin_100u | 27.135 | 26.825 | 27.927 | 30.118 |
| pm_deg | 70.185 | 69.877 | 68.146 | 73.759 |
| CPU time of the run, s | 16 | 13 | 15 | 15 |

- slow_cold: row pm_input, met on the schematic: 70.1848 deg (at least 55) at ss_cold_rc_nominal
- fast_hot_low_supply: row pm_input, met on the schematic: 69.8771 deg (at least 55) at ff_hot vdd=1.62
- slow_passives_low: row pm_input, met on the schematic: 68.1459 deg (at least 55) at ss_rc_low
- fast_passives_high: row pm_input, met on the schematic: 73.7594 deg (at least 55) at ff_rc_high

## stab_int

Command: `signoff sim benches/records.toml stab_int --corner ss_cold_rc_nominal --out OUT`

| Figure | ss_cold_rc_nominal | ff_hot vdd=1.62 | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| vint_v_sum_low_iin_0 | 0.3182 | 0.3193 | 0.31793 | 0.49085 |
| ugf | 9.5196e+07..1.3445e+08 | 6.3804e+07..7.8013e+07 | 9.8149e+07..1.3122e+08 | 7.168e+07..8.5334e+07 |
| phase_ugf | -105.51..-97.495 | -105.66..-99.262 | -112.68..-103.72 | -88.908..-83.97 |
| gain_1k | 73.709..81.306 | 38.829..54.784 | 72.778..80.62 | 47.768..62.334 |
| pm_sum_low_iin_0 | 82.505 | 80.738 | 76.28 | 96.03 |
| ugf_mhz_sum_low_iin_0 | 134.45 | 78.013 | 131.22 | 85.334 |
| vint_v_sum_low_iin_20u | 0.3182 | 0.31929 | 0.31793 | 0.49083 |
| pm_sum_low_iin_20u | 81.874 | 80.411 | 75.506 | 95.699 |
| ugf_mhz_sum_low_iin_20u | 129.74 | 76.919 | 127.63 | 83.678 |
| vint_v_sum_low_iin_50u | 0.31819 | 0.31926 | 0.31793 | 0.49079 |
| pm_sum_low_iin_50u | 80.641 | 79.586 | 74.052 | 94.961 |
| ugf_mhz_sum_low_iin_50u | 122.32 | 75.166 | 121.84 | 81.269 |
| vint_v_sum_low_iin_100u | 0.31819 | 0.31919 | 0.31792 | 0.49072 |
| pm_sum_low_iin_100u | 78.158 | 77.885 | 71.302 | 93.55 |
| ugf_mhz_sum_low_iin_100u | 109.98 | 72.349 | 111.72 | 77.472 |
| vint_v_sum_low_iin_120u | 0.31818 | 0.31915 | 0.31792 | 0.49068 |
| pm_sum_low_iin_120u | 77.17 | 77.186 | 70.235 | 92.991 |
| ugf_mhz_sum_low_iin_120u | 105.34 | 71.134 | 107.8 | 75.996 |
| vint_v_sum_mid_iin_0 | 0.76819 | 0.76906 | 0.76792 | 0.94061 |
| idd_int_ua_sum | 341.22 | 408.25 | 341.21 | 457.58 |
| sum_v_sum | 0.76819 | 0.76906 | 0.76792 | 0.94061 |
| pm_sum_mid_iin_0 | 81.171 | 80.688 | 74.799 | 95.951 |
| ugf_mhz_sum_mid_iin_0 | 127.78 | 77.77 | 126.26 | 83.811 |
| vint_v_sum_mid_iin_20u | 0.76819 | 0.76903 | 0.76792 | 0.94057 |
| pm_sum_mid_iin_20u | 80.751 | 80.512 | 74.255 | 95.718 |
| ugf_mhz_sum_mid_iin_20u | 122.69 | 76.353 | 122.22 | 82.054 |
| vint_v_sum_mid_iin_50u | 0.76818 | 0.76897 | 0.76791 | 0.94051 |
| pm_sum_mid_iin_50u | 79.878 | 79.938 | 73.236 | 95.183 |
| ugf_mhz_sum_mid_iin_50u | 115.13 | 74.228 | 115.98 | 79.462 |
| vint_v_sum_mid_iin_100u | 0.76817 and 70 more | 0.76886 and 70 more | 0.7679 and 70 more | 0.9404 and 70 more |
| CPU time of the run, s | 75 | 59 | 78 | 58 |

- slow_cold: row pm_integrator, met on the schematic: 74.493 deg (at least 55) at ss_cold_rc_nominal
- slow_cold: row pm_integrator_sum, met on the schematic: 77.1696 deg (at least 55) at ss_cold_rc_nominal
- slow_cold: row pm_integrator_dump, met on the schematic: 74.493 deg (at least 55) at ss_cold_rc_nominal
- fast_hot_low_supply: row pm_integrator, met on the schematic: 74.3399 deg (at least 55) at ff_hot vdd=1.62
- fast_hot_low_supply: row pm_integrator_sum, met on the schematic: 77.1855 deg (at least 55) at ff_hot vdd=1.62
- fast_hot_low_supply: row pm_integrator_dump, met on the schematic: 74.3399 deg (at least 55) at ff_hot vdd=1.62
- slow_passives_low: row pm_integrator, met on the schematic: 67.3176 deg (at least 55) at ss_rc_low
- slow_passives_low: row pm_integrator_sum, met on the schematic: 70.2347 deg (at least 55) at ss_rc_low
- slow_passives_low: row pm_integrator_dump, met on the schematic: 67.3176 deg (at least 55) at ss_rc_low
- fast_passives_high: row pm_integrator, met on the schematic: 91.0922 deg (at least 55) at ff_rc_high
- fast_passives_high: row pm_integrator_sum, met on the schematic: 92.991 deg (at least 55) at ff_rc_high
- fast_passives_high: row pm_integrator_dump, met on the schematic: 91.0922 deg (at least 55) at ff_rc_high

## swing

Command: `signoff sim benches/records.toml swing --corner ss_cold_rc_nominal --out OUT`

| Figure | ss_cold_rc_nominal | ff_hot vdd=1.62 | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| vint_max_v | 1.1712 | 1.2113 | 1.224 | 1.2762 |
| vint_min_v | 0.35978 | 0.31677 | 0.30749 | 0.56461 |
| limit_high_v | 1.384 | 1.3366 | 1.3846 | 1.6483 |
| limit_low_v | 0.15143 | 0.20389 | 0.15113 | 0.22687 |
| margin_high_mv | 212.86 | 125.27 | 160.59 | 372.14 |
| margin_low_mv | 208.35 | 112.88 | 156.36 | 337.74 |
| sum_step_mv | 22.47 | 25.414 | 24.61 | 24.344 |
| sum_settled_mv | 17.076 | 23.531 | 16.341 | 21.473 |
| CPU time of the run, s | 131 | 124 | 203 | 135 |

## stab_dump

Command: `signoff sim benches/records.toml stab_dump --corner ss_cold_rc_nominal --out OUT`

| Figure | ss_cold_rc_nominal | ff_hot vdd=1.62 | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| dump_v_state_0 | 0.80242 | 0.80137 | 0.80216 | 0.97284 |
| replica_offset_mv_state_0 | 6.7886 | 3.0852 | 6.7952 | 4.7115 |
| ugf | 6.7457e+06..6.7474e+06 | 5.4009e+06..5.4064e+06 | 6.7451e+06..6.7469e+06 | 5.6345e+06..5.6392e+06 |
| phase_ugf | -94.726..-94.662 | -95.961..-95.907 | -94.727..-94.663 | -95.935..-95.885 |
| gain_1k | 31.922 | 38.77 | 31.91 | 39.561 |
| pm_state_0 | 85.338 | 84.093 | 85.337 | 84.115 |
| ugf_mhz_state_0 | 6.7457 | 5.4009 | 6.7451 | 5.6345 |
| gain_1k_db_state_0 | 31.922 | 38.77 | 31.91 | 39.561 |
| dump_v_state_1 | 0.72832 | 0.70928 | 0.72806 | 0.88267 |
| replica_offset_mv_state_1 | 6.7886 | 3.0852 | 6.7952 | 4.7115 |
| pm_state_1 | 85.274 | 84.039 | 85.273 | 84.065 |
| ugf_mhz_state_1 | 6.7474 | 5.4064 | 6.7469 | 5.6392 |
| gain_1k_db_state_1 | 31.922 | 38.77 | 31.91 | 39.561 |
| pm_deg | 85.274 | 84.039 | 85.273 | 84.065 |
| ugf_mhz | 6.7474 | 5.4064 | 6.7469 | 5.6392 |
| CPU time of the run, s | 7 | 7 | 11 | 8 |

## powerdown

Command: `signoff sim benches/records.toml powerdown --corner ss_cold_rc_nominal --out OUT`

| Figure | ss_cold_rc_nominal | ff_hot vdd=1.62 | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| idd_total | -0.00010354 | -0.0001051 | -0.00010354 | -0.00010863 |
| isense | 0.000103 | 0.00010408 | 0.000103 | 0.00010731 |
| vsense | 0.90013 | 1.0076 | 0.90013 | 1.3305 |
| idd_ua | 0.537 | 1.0262 | 0.537 | 1.3248 |
| sense_pd_v | 0.90013 | 1.0076 | 0.90013 | 1.3305 |
| CPU time of the run, s | 18 | 20 | 27 | 19 |

- slow_cold: row powerdown_current, met on the schematic: 0.537 uA (at most 2) at ss_cold_rc_nominal
- fast_hot_low_supply: row powerdown_current, met on the schematic: 1.0262 uA (at most 2) at ff_hot vdd=1.62
- slow_passives_low: row powerdown_current, met on the schematic: 0.537 uA (at most 2) at ss_rc_low
- fast_passives_high: row powerdown_current, met on the schematic: 1.3248 uA (at most 2) at ff_rc_high

## channel

Command: `signoff sim benches/records.toml channel --corner ss_cold_rc_nominal --out OUT`

| Figure | ss_cold_rc_nominal | ff_hot vdd=1.62 | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| wake_cold_ns | 445 | 445 | 445 | 445 |
| wake_warm_ns | 445 | 445 | 445 | 445 |
| wake_ns | 445 | 445 | 445 | 445 |
| transfer_error_pct | 0.1046 | 0.0558 | 0.0833 | 0.2972 |
| word_error_lsb | 0.045 | 0.0539 | 0.0455 | 0.0427 |
| idd_active_ua | 631.01 | 709.32 | 632.91 | 764.95 |
| sense_level_v | 0.5312 | 0.5425 | 0.5318 | 0.6697 |
| sense_wake_min_v | 0.4658 | 0.5112 | 0.4662 | 0.6399 |
| ibias_pin_v | 0.673 | 0.5751 | 0.673 | 0.5751 |
| cint_pf | 8.0389 | 7.0691 | 7.0691 | 9.0711 |
| late_decisions | 0 | 0 | 0 | 0 |
| retime_margin_ns | 1.845 | 1.918 | 1.842 | 1.175 |
| sum_step_mv | 21.04 | 26.58 | 23 | 23.57 |
| CPU time of the run, s | 484 | 500 | 502 | 552 |

- slow_cold: row function_typ, met on the schematic: 0.045 LSB (at most 0.5) at ss_cold_rc_nominal
- slow_cold: row function, met on the schematic: 0.045 LSB (at most 0.5) at ss_cold_rc_nominal
- slow_cold: row transfer_error, met on the schematic: 0.1046 %FS (at most 2.5) at ss_cold_rc_nominal
- slow_cold: row wakeup, met on the schematic: 445 ns (at most 1000) at ss_cold_rc_nominal
- slow_cold: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at ss_cold_rc_nominal
- slow_cold: row active_current, met on the schematic: 631.01 uA (at most 850) at ss_cold_rc_nominal
- fast_hot_low_supply: row function_typ, met on the schematic: 0.0539 LSB (at most 0.5) at ff_hot vdd=1.62
- fast_hot_low_supply: row function, met on the schematic: 0.0539 LSB (at most 0.5) at ff_hot vdd=1.62
- fast_hot_low_supply: row transfer_error, met on the schematic: 0.0558 %FS (at most 2.5) at ff_hot vdd=1.62
- fast_hot_low_supply: row wakeup, met on the schematic: 445 ns (at most 1000) at ff_hot vdd=1.62
- fast_hot_low_supply: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at ff_hot vdd=1.62
- fast_hot_low_supply: row active_current, met on the schematic: 709.32 uA (at most 850) at ff_hot vdd=1.62
- slow_passives_low: row function_typ, met on the schematic: 0.0455 LSB (at most 0.5) at ss_rc_low
- slow_passives_low: row function, met on the schematic: 0.0455 LSB (at most 0.5) at ss_rc_low
- slow_passives_low: row transfer_error, met on the schematic: 0.0833 %FS (at most 2.5) at ss_rc_low
- slow_passives_low: row wakeup, met on the schematic: 445 ns (at most 1000) at ss_rc_low
- slow_passives_low: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at ss_rc_low
- slow_passives_low: row active_current, met on the schematic: 632.91 uA (at most 850) at ss_rc_low
- fast_passives_high: row function_typ, met on the schematic: 0.0427 LSB (at most 0.5) at ff_rc_high
- fast_passives_high: row function, met on the schematic: 0.0427 LSB (at most 0.5) at ff_rc_high
- fast_passives_high: row transfer_error, met on the schematic: 0.2972 %FS (at most 2.5) at ff_rc_high
- fast_passives_high: row wakeup, met on the schematic: 445 ns (at most 1000) at ff_rc_high
- fast_passives_high: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at ff_rc_high
- fast_passives_high: row active_current, met on the schematic: 764.95 uA (at most 850) at ff_rc_high

## Failures

None.
