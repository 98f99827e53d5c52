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
| sum_v | 0.7681 | 0.76801 | 0.76783 | 0.93937 |
| CPU time of the run, s | 15 | 15 | 17 | 14 |

## sense

Command: `signoff sim benches/records.toml sense --corner ss_cold_rc_nominal --out OUT`

| Figure | ss_cold_rc_nominal | ff_hot vdd=1.62 | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| sense_max | 0.53376 | 0.54575 | 0.53421 | 0.67224 |
| sense_min | 0.53027 | 0.5413 | 0.53102 | 0.66891 |
| sense_level_v | 0.53118..0.53118 | 0.54248..0.54248 | 0.53185..0.53185 | 0.66976..0.66976 |
| deviation_mv | 3.4897 | 4.4463 | 3.1906 | 3.33 |
| CPU time of the run, s | 165 | 84 | 194 | 97 |

- slow_cold: row sense_deviation, met on the schematic: 3.4897 mV (at most 15) at ss_cold_rc_nominal
- fast_hot_low_supply: row sense_deviation, met on the schematic: 4.4463 mV (at most 15) at ff_hot vdd=1.62
- slow_passives_low: row sense_deviation, met on the schematic: 3.1906 mV (at most 15) at ss_rc_low
- fast_passives_high: row sense_deviation, met on the schematic: 3.33 mV (at most 15) at ff_rc_high

## stab_rgc

Command: `signoff sim benches/records.toml stab_rgc --corner ss_cold_rc_nominal --out OUT`

| Figure | ss_cold_rc_nominal | ff_hot vdd=1.62 | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| ugf | 3.1105e+06..3.446e+06 | 2.6828e+06..2.979e+06 | 3.3886e+06..3.7839e+06 | 2.5554e+06..2.7735e+06 |
| phase_ugf | -109.81..-94.756 | -110.11..-95.395 | -111.85..-95.734 | -106.23..-95.458 |
| gain_1k | 27.135..29.368 | 26.826..29.282 | 27.927..30.18 | 30.12..30.458 |
| pm_iin_0 | 70.19 | 69.886 | 68.151 | 73.767 |
| ugf_mhz_iin_0 | 3.1105 | 2.6828 | 3.3886 | 2.5554 |
| gain_1k_db_iin_0 | 29.368 | 29.282 | 30.18 | 30.316 |
| pm_iin_5u | 76.927 | 75.869 | 75.299 | 77.931 |
| ugf_mhz_iin_5u | 3.3236 | 2.8636 | 3.6407 | 2.6652 |
| gain_1k_db_iin_5u | 29.22 | 29.174 | 30.029 | 30.448 |
| pm_iin_20u | 81.935 | 80.963 | 80.719 | 81.803 |
| ugf_mhz_iin_20u | 3.4235 | 2.9604 | 3.7567 | 2.7435 |
| gain_1k_db_iin_20u | 28.684 | 28.627 | 29.489 | 30.458 |
| pm_iin_50u | 84.138 | 83.355 | 83.096 | 83.667 |
| ugf_mhz_iin_50u | 3.446 | 2.979 | 3.7839 | 2.7692 |
| gain_1k_db_iin_50u | 27.958 | 27.804 | 28.757 | 30.328 |
| pm_iin_100u | 85.244 | 84.605 | 84.266 | 84.542 |
| ugf_mhz_iin_100u | 3.4447 | 2.9697 | 3.7832 | 2.7735 |
| gain_1k_db_iin_100u | 27.135 | 26.826 | 27.927 | 30.12 |
| pm_deg | 70.19 | 69.886 | 68.151 | 73.767 |
| CPU time of the run, s | 57 | 33 | 58 | 30 |

- slow_cold: row pm_input, met on the schematic: 70.1898 deg (at least 55) at ss_cold_rc_nominal
- fast_hot_low_supply: row pm_input, met on the schematic: 69.8865 deg (at least 55) at ff_hot vdd=1.62
- slow_passives_low: row pm_input, met on the schematic: 68.1511 deg (at least 55) at ss_rc_low
- fast_passives_high: row pm_input, met on the schematic: 73.7674 deg (at least 55) at ff_rc_high

## stab_int

Command: `signoff sim benches/records.toml stab_int --corner ss_cold_rc_nominal --out OUT`

| Figure | ss_cold_rc_nominal | ff_hot vdd=1.62 | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| idd_int_ua_iin_0 | 466.99 | 460.59 | 466.96 | 481.47 |
| sum_v_iin_0 | 0.76811 | 0.76804 | 0.76785 | 0.93939 |
| vint_v_iin_0 | 0.76811 | 0.76804 | 0.76785 | 0.93939 |
| ugf | 1.9739e+08..2.3357e+08 | 1.3222e+08..1.451e+08 | 2.0037e+08..2.2855e+08 | 1.3542e+08..1.5759e+08 |
| phase_ugf | -118.11..-113.95 | -120.77..-114.4 | -124.29..-118.69 | -108.8..-103.37 |
| gain_1k | 78.053..78.391 | 60.716..60.799 | 77.114..77.448 | 67.234..67.281 |
| pm_iin_0 | 66.05 | 65.596 | 61.308 | 76.63 |
| ugf_mhz_iin_0 | 233.57 | 145.1 | 228.55 | 157.59 |
| gain_1k_db_iin_0 | 78.391 | 60.799 | 77.448 | 67.281 |
| idd_int_ua_iin_20u | 466.99 | 460.59 | 466.96 | 481.48 |
| sum_v_iin_20u | 0.76811 | 0.76803 | 0.76784 | 0.93939 |
| vint_v_iin_20u | 0.76811 | 0.76803 | 0.76784 | 0.93939 |
| pm_iin_20u | 65.564 | 64.687 | 60.538 | 75.886 |
| ugf_mhz_iin_20u | 226.81 | 142.81 | 223.41 | 153.44 |
| gain_1k_db_iin_20u | 78.31 | 60.78 | 77.369 | 67.276 |
| idd_int_ua_iin_50u | 467 | 460.6 | 466.96 | 481.49 |
| sum_v_iin_50u | 0.76811 | 0.76802 | 0.76784 | 0.93938 |
| vint_v_iin_50u | 0.76811 | 0.76802 | 0.76784 | 0.93938 |
| pm_iin_50u | 64.542 | 62.997 | 59.065 | 74.487 |
| ugf_mhz_iin_50u | 216.18 | 139.09 | 215.3 | 146.85 |
| gain_1k_db_iin_50u | 78.221 | 60.761 | 77.281 | 67.268 |
| idd_int_ua_iin_100u | 467.01 | 460.61 | 466.97 | 481.5 |
| sum_v_iin_100u | 0.7681 | 0.76801 | 0.76783 | 0.93937 |
| vint_v_iin_100u | 0.7681 | 0.76801 | 0.76783 | 0.93937 |
| pm_iin_100u | 61.888 | 59.229 | 55.713 | 71.204 |
| ugf_mhz_iin_100u | 197.39 | 132.22 | 200.38 | 135.42 |
| gain_1k_db_iin_100u | 78.053 | 60.716 | 77.114 | 67.234 |
| pm_deg | 61.888 | 59.229 | 55.713 | 71.204 |
| CPU time of the run, s | 47 | 32 | 58 | 32 |

- slow_cold: row pm_integrator, met on the schematic: 61.8879 deg (at least 55) at ss_cold_rc_nominal
- fast_hot_low_supply: row pm_integrator, met on the schematic: 59.2291 deg (at least 55) at ff_hot vdd=1.62
- slow_passives_low: row pm_integrator, met on the schematic: 55.7131 deg (at least 55) at ss_rc_low
- fast_passives_high: row pm_integrator, met on the schematic: 71.2036 deg (at least 55) at ff_rc_high

## swing

Command: `signoff sim benches/records.toml swing --corner ss_cold_rc_nominal --out OUT`

| Figure | ss_cold_rc_nominal | ff_hot vdd=1.62 | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| vint_max_v | 1.1678 | 1.2095 | 1.2247 | 1.2728 |
| vint_min_v | 0.36659 | 0.32153 | 0.31323 | 0.60403 |
| limit_high_v | 1.3845 | 1.3376 | 1.3877 | 1.6463 |
| limit_low_v | 0.15264 | 0.20188 | 0.14975 | 0.22207 |
| margin_high_mv | 216.7 | 128.06 | 162.93 | 373.49 |
| margin_low_mv | 213.95 | 119.65 | 163.48 | 381.96 |
| sum_step_mv | 17.726 | 21.226 | 19.082 | 18.588 |
| sum_settled_mv | 8.7222 | 11.816 | 8.3101 | 10.663 |
| CPU time of the run, s | 545 | 437 | 481 | 448 |

## stab_dump

Command: `signoff sim benches/records.toml stab_dump --corner ss_cold_rc_nominal --out OUT`

| Figure | ss_cold_rc_nominal | ff_hot vdd=1.62 | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| dump_v_state_0 | 0.80242 | 0.80137 | 0.80216 | 0.97284 |
| replica_offset_mv_state_0 | 6.7886 | 3.0852 | 6.7952 | 4.7115 |
| ugf | 6.7462e+06..6.748e+06 | 5.4015e+06..5.4071e+06 | 6.7456e+06..6.7474e+06 | 5.6349e+06..5.6396e+06 |
| phase_ugf | -94.725..-94.661 | -95.96..-95.906 | -94.726..-94.662 | -95.935..-95.885 |
| gain_1k | 31.922 | 38.77..38.77 | 31.91 | 39.561 |
| pm_state_0 | 85.339 | 84.094 | 85.338 | 84.115 |
| ugf_mhz_state_0 | 6.7462 | 5.4015 | 6.7456 | 5.6349 |
| gain_1k_db_state_0 | 31.922 | 38.77 | 31.91 | 39.561 |
| dump_v_state_1 | 0.72832 | 0.70928 | 0.72806 | 0.88267 |
| replica_offset_mv_state_1 | 6.7886 | 3.0852 | 6.7952 | 4.7115 |
| pm_state_1 | 85.275 | 84.04 | 85.274 | 84.064 |
| ugf_mhz_state_1 | 6.748 | 5.407 | 6.7474 | 5.6396 |
| gain_1k_db_state_1 | 31.922 | 38.77 | 31.91 | 39.561 |
| pm_deg | 85.275 | 84.04 | 85.274 | 84.064 |
| ugf_mhz | 6.748 | 5.407 | 6.7474 | 5.6396 |
| CPU time of the run, s | 20 | 18 | 19 | 17 |

## powerdown

Command: `signoff sim benches/records.toml powerdown --corner ss_cold_rc_nominal --out OUT`

| Figure | ss_cold_rc_nominal | ff_hot vdd=1.62 | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| idd_total | -0.00010354 | -0.00010506 | -0.00010354 | -0.00010858 |
| isense | 0.000103 | 0.00010408 | 0.000103 | 0.00010731 |
| vsense | 0.90013 | 1.0076 | 0.90013 | 1.3305 |
| idd_ua | 0.537 | 0.985 | 0.537 | 1.2783 |
| sense_pd_v | 0.90013 | 1.0076 | 0.90013 | 1.3305 |
| CPU time of the run, s | 65 | 61 | 60 | 63 |

- slow_cold: row powerdown_current, met on the schematic: 0.537 uA (at most 2) at ss_cold_rc_nominal
- fast_hot_low_supply: row powerdown_current, met on the schematic: 0.985 uA (at most 2) at ff_hot vdd=1.62
- slow_passives_low: row powerdown_current, met on the schematic: 0.537 uA (at most 2) at ss_rc_low
- fast_passives_high: row powerdown_current, met on the schematic: 1.2783 uA (at most 2) at ff_rc_high

## channel

Command: `signoff sim benches/records.toml channel --corner ss_cold_rc_nominal --out OUT`

| Figure | ss_cold_rc_nominal | ff_hot vdd=1.62 | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| wake_cold_ns | 445 | 445 | 445 | 445 |
| wake_warm_ns | 445 | 445 | 445 | 445 |
| wake_ns | 445 | 445 | 445 | 445 |
| transfer_error_pct | 0.0939 | 0.0334 | 0.0757 | 0.2091 |
| word_error_lsb | 0.045 | 0.1055 | 0.0456 | 0.0429 |
| idd_active_ua | 733.43 | 742.52 | 735.89 | 766.71 |
| sense_level_v | 0.5312 | 0.5425 | 0.5318 | 0.6697 |
| sense_wake_min_v | 0.4604 | 0.5141 | 0.4615 | 0.6445 |
| ibias_pin_v | 0.673 | 0.5751 | 0.673 | 0.5751 |
| cint_pf | 8.0389 | 7.0691 | 7.0691 | 9.0711 |
| late_decisions | 0 | 0 | 0 | 0 |
| retime_margin_ns | 1.82 | 1.938 | 1.905 | 1.184 |
| sum_step_mv | 17.16 | 23.64 | 18.87 | 21.04 |
| CPU time of the run, s | 1784 | 1608 | 1638 | 1716 |

- slow_cold: row function_typ, met on the schematic: 0.045 LSB (at most 0.5) at ss_cold_rc_nominal
- slow_cold: row function, met on the schematic: 0.045 LSB (at most 0.5) at ss_cold_rc_nominal
- slow_cold: row transfer_error, met on the schematic: 0.0939 %FS (at most 2.5) at ss_cold_rc_nominal
- slow_cold: row wakeup, met on the schematic: 445 ns (at most 1000) at ss_cold_rc_nominal
- slow_cold: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at ss_cold_rc_nominal
- slow_cold: row active_current, met on the schematic: 733.43 uA (at most 850) at ss_cold_rc_nominal
- fast_hot_low_supply: row function_typ, met on the schematic: 0.1055 LSB (at most 0.5) at ff_hot vdd=1.62
- fast_hot_low_supply: row function, met on the schematic: 0.1055 LSB (at most 0.5) at ff_hot vdd=1.62
- fast_hot_low_supply: row transfer_error, met on the schematic: 0.0334 %FS (at most 2.5) at ff_hot vdd=1.62
- fast_hot_low_supply: row wakeup, met on the schematic: 445 ns (at most 1000) at ff_hot vdd=1.62
- fast_hot_low_supply: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at ff_hot vdd=1.62
- fast_hot_low_supply: row active_current, met on the schematic: 742.52 uA (at most 850) at ff_hot vdd=1.62
- slow_passives_low: row function_typ, met on the schematic: 0.0456 LSB (at most 0.5) at ss_rc_low
- slow_passives_low: row function, met on the schematic: 0.0456 LSB (at most 0.5) at ss_rc_low
- slow_passives_low: row transfer_error, met on the schematic: 0.0757 %FS (at most 2.5) at ss_rc_low
- slow_passives_low: row wakeup, met on the schematic: 445 ns (at most 1000) at ss_rc_low
- slow_passives_low: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at ss_rc_low
- slow_passives_low: row active_current, met on the schematic: 735.89 uA (at most 850) at ss_rc_low
- fast_passives_high: row function_typ, met on the schematic: 0.0429 LSB (at most 0.5) at ff_rc_high
- fast_passives_high: row function, met on the schematic: 0.0429 LSB (at most 0.5) at ff_rc_high
- fast_passives_high: row transfer_error, met on the schematic: 0.2091 %FS (at most 2.5) at ff_rc_high
- fast_passives_high: row wakeup, met on the schematic: 445 ns (at most 1000) at ff_rc_high
- fast_passives_high: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at ff_rc_high
- fast_passives_high: row active_current, met on the schematic: 766.71 uA (at most 850) at ff_rc_high

## Failures

None.
