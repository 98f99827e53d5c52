# Corner runs

This file is written by `make corners` (tools/sweep.py). It holds every figure that each bench printed at tt, ss_cold and ff_hot, and the worst of 30 mismatch samples at tt, from `signoff sim` on the schematic (or the extracted core where the configuration gives its layout). The row lines are signoff's own.

These runs simulate Magic's extraction of the drawn core, laisense_core, through its layout key in signoff/laisense.toml (which benches/records.toml includes), and every other block as a schematic. signoff's row lines read "on the schematic" in every `signoff sim` run; the cells that a run simulated as schematics are the ones it names after "Schematic of" in its log.

## channel

Command: `signoff sim signoff/laisense.toml channel --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wake_cold_ns | 445 | 445 | 445 |
| wake_warm_ns | 445 | 445 | 445 |
| wake_ns | 445 | 445 | 445 |
| transfer_error_pct | 0.0361 | 0.0909 | 0.1844 |
| word_error_lsb | 0.099 | 0.0958 | 0.0442 |
| idd_active_ua | 761.7 | 731.8 | 771.73 |
| sense_level_v | 0.5999 | 0.5305 | 0.6683 |
| sense_wake_min_v | 0.5592 | 0.4554 | 0.6374 |
| ibias_pin_v | 0.6197 | 0.673 | 0.5751 |
| cint_pf | 8.0389 | 9.0711 | 7.0691 |
| late_decisions | 0 | 0 | 0 |
| retime_margin_ns | 1.68 | 1.895 | 1.183 |
| sum_step_mv | 18.29 | 15.96 | 24.53 |
| CPU time of the run, s | 1686 | 1655 | 1677 |

- tt: row function_typ, met on the schematic: 0.099 LSB (at most 0.5) at tt
- tt: row function, met on the schematic: 0.099 LSB (at most 0.5) at tt
- tt: row transfer_error, met on the schematic: 0.0361 %FS (at most 2.5) at tt
- tt: row wakeup, met on the schematic: 445 ns (at most 1000) at tt
- tt: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at tt
- tt: row active_current, met on the schematic: 761.7 uA (at most 850) at tt
- ss_cold: row function_typ, met on the schematic: 0.0958 LSB (at most 0.5) at ss_cold
- ss_cold: row function, met on the schematic: 0.0958 LSB (at most 0.5) at ss_cold
- ss_cold: row transfer_error, met on the schematic: 0.0909 %FS (at most 2.5) at ss_cold
- ss_cold: row wakeup, met on the schematic: 445 ns (at most 1000) at ss_cold
- ss_cold: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at ss_cold
- ss_cold: row active_current, met on the schematic: 731.8 uA (at most 850) at ss_cold
- ff_hot: row function_typ, met on the schematic: 0.0442 LSB (at most 0.5) at ff_hot
- ff_hot: row function, met on the schematic: 0.0442 LSB (at most 0.5) at ff_hot
- ff_hot: row transfer_error, met on the schematic: 0.1844 %FS (at most 2.5) at ff_hot
- ff_hot: row wakeup, met on the schematic: 445 ns (at most 1000) at ff_hot
- ff_hot: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at ff_hot
- ff_hot: row active_current, met on the schematic: 771.73 uA (at most 850) at ff_hot

## mismatch

Command: `signoff sim signoff/laisense.toml mismatch --corner tt --out OUT --samples 0`

| Figure | tt | ss_cold | ff_hot | tt mismatch |
|---|---|---|---|---|
| charge | -8.8035e-11 | -8.9077e-11 | -8.7221e-11 | -8.8821e-11..-8.6687e-11(sigma 4.45e-13) |
| cint_current | -5.0245e-07 | -5.6696e-07 | -4.4183e-07 | -5.0249e-07..-5.0237e-07(sigma 3.03e-11) |
| block_idac_ua | 99.98 | 99.813 | 100.18 | 98.955..100.85(sigma 0.416) |
| block_ifloor_ua | 5.0028 | 5.1293 | 4.8492 | 4.926..5.1183(sigma 0.0427) |
| transfer_error_pct | 0.0839 | 0.7386 | 0.66 | 0.0441..1.1304(sigma 0.257) |
| CPU time of the run, s | 98 | 98 | 94 | 2979 |

- tt_30_samples: row transfer_error_mismatch, met on the schematic: 1.1304 %FS (at most 2.5) at tt sample 6; 30 values from 0.0441 to 1.1304

## sense

Command: `signoff sim signoff/laisense.toml sense --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sense_max | 0.60225 | 0.53333 | 0.67033 |
| sense_min | 0.59913 | 0.52956 | 0.66756 |
| sense_level_v | 0.59992 | 0.53054..0.53054 | 0.66826 |
| deviation_mv | 3.1135 | 3.7624 | 2.7753 |
| CPU time of the run, s | 137 | 141 | 105 |

- tt: row sense_deviation, met on the schematic: 3.1135 mV (at most 15) at tt
- ss_cold: row sense_deviation, met on the schematic: 3.7624 mV (at most 15) at ss_cold
- ff_hot: row sense_deviation, met on the schematic: 2.7753 mV (at most 15) at ff_hot

## noise

Command: `signoff sim signoff/laisense.toml noise --corner tt --out OUT`

| Figure | tt temp=27 | tt temp=85 | ss_cold temp=27 | ss_cold temp=85 | ff_hot temp=27 | ff_hot temp=85 |
|---|---|---|---|---|---|---|
| in_rms_na | 31.049 | 31.276 | 29.988 | 30.213 | 32.099 | 32.337 |
| filter_resistor_na | 15.769 | 15.621 | 15.528 | 15.379 | 15.862 | 15.716 |
| CPU time of the run, s | 18 |  | 18 |  | 18 |  |

- tt: row noise, met on the schematic: 31.2758 nA (at most 40) at tt temp=85; 2 values from 31.049 to 31.276
- tt: row noise_stretch, missed on the schematic: 31.2758 nA (at most 25) at tt temp=85; 2 values from 31.049 to 31.276, 2 outside
- ss_cold: row noise, met on the schematic: 30.2128 nA (at most 40) at ss_cold temp=85; 2 values from 29.988 to 30.213
- ss_cold: row noise_stretch, missed on the schematic: 30.2128 nA (at most 25) at ss_cold temp=85; 2 values from 29.988 to 30.213, 2 outside
- ff_hot: row noise, met on the schematic: 32.3366 nA (at most 40) at ff_hot temp=85; 2 values from 32.099 to 32.337
- ff_hot: row noise_stretch, missed on the schematic: 32.3366 nA (at most 25) at ff_hot temp=85; 2 values from 32.099 to 32.337, 2 outside

## powerdown

Command: `signoff sim signoff/laisense.toml powerdown --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| idd_total | -0.00010573 | -0.00010354 | -0.00010859 |
| isense | 0.0001052 | 0.000103 | 0.00010731 |
| vsense | 1.1196 | 0.90013 | 1.3305 |
| idd_ua | 0.5386 | 0.537 | 1.2896 |
| sense_pd_v | 1.1196 | 0.90013 | 1.3305 |
| CPU time of the run, s | 62 | 66 | 68 |

- tt: row powerdown_current, met on the schematic: 0.5386 uA (at most 2) at tt
- ss_cold: row powerdown_current, met on the schematic: 0.537 uA (at most 2) at ss_cold
- ff_hot: row powerdown_current, met on the schematic: 1.2896 uA (at most 2) at ff_hot

## stab_int

Command: `signoff sim signoff/laisense.toml stab_int --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| idd_int_ua_iin_0 | 476.79 | 467.02 | 481.47 |
| sum_v_iin_0 | 0.85387 | 0.76833 | 0.9391 |
| vint_v_iin_0 | 0.85387 | 0.76833 | 0.9391 |
| ugf | 1.6297e+08..1.8795e+08 | 1.9961e+08..2.4657e+08 | 1.4622e+08..1.6147e+08 |
| phase_ugf | -116.64..-111.13 | -114.01..-112.48 | -121.18..-114.83 |
| gain_1k | 74.307..74.468 | 78.908..79.248 | 65.221..65.265 |
| pm_iin_0 | 68.865 | 67.462 | 65.168 |
| ugf_mhz_iin_0 | 187.95 | 246.57 | 161.47 |
| gain_1k_db_iin_0 | 74.468 | 79.248 | 65.265 |
| idd_int_ua_iin_20u | 476.79 | 467.02 | 481.48 |
| sum_v_iin_20u | 0.85387 | 0.76833 | 0.93909 |
| vint_v_iin_20u | 0.85387 | 0.76833 | 0.93909 |
| pm_iin_20u | 68.097 | 67.524 | 64.24 |
| ugf_mhz_iin_20u | 183.36 | 237.58 | 158.72 |
| gain_1k_db_iin_20u | 74.435 | 79.165 | 65.261 |
| idd_int_ua_iin_50u | 476.8 | 467.02 | 481.48 |
| sum_v_iin_50u | 0.85387 | 0.76833 | 0.93908 |
| vint_v_iin_50u | 0.85387 | 0.76833 | 0.93908 |
| pm_iin_50u | 66.678 | 67.327 | 62.534 |
| ugf_mhz_iin_50u | 175.97 | 223.65 | 154.36 |
| gain_1k_db_iin_50u | 74.393 | 79.076 | 65.254 |
| idd_int_ua_iin_100u | 476.81 | 467.03 | 481.49 |
| sum_v_iin_100u | 0.85386 | 0.76832 | 0.93907 |
| vint_v_iin_100u | 0.85386 | 0.76832 | 0.93907 |
| pm_iin_100u | 63.361 | 65.987 | 58.818 |
| ugf_mhz_iin_100u | 162.97 | 199.61 | 146.22 |
| gain_1k_db_iin_100u | 74.307 | 78.908 | 65.221 |
| pm_deg | 63.361 | 65.987 | 58.818 |
| CPU time of the run, s | 50 | 46 | 40 |

- tt: row pm_integrator, met on the schematic: 63.3606 deg (at least 55) at tt
- ss_cold: row pm_integrator, met on the schematic: 65.987 deg (at least 55) at ss_cold
- ff_hot: row pm_integrator, met on the schematic: 58.8177 deg (at least 55) at ff_hot

## stab_rgc

Command: `signoff sim signoff/laisense.toml stab_rgc --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ugf | 2.9042e+06..3.1939e+06 | 2.8911e+06..3.1826e+06 | 3.0433e+06..3.3382e+06 |
| phase_ugf | -108.79..-95.727 | -108.16..-93.963 | -110..-97.357 |
| gain_1k | 29.7..30.653 | 26.469..28.684 | 31.759..32.093 |
| pm_iin_0 | 71.212 | 71.839 | 70.002 |
| ugf_mhz_iin_0 | 2.9042 | 2.8911 | 3.0433 |
| gain_1k_db_iin_0 | 30.607 | 28.684 | 31.946 |
| pm_iin_5u | 76.666 | 78.223 | 74.804 |
| ugf_mhz_iin_5u | 3.0683 | 3.0774 | 3.1943 |
| gain_1k_db_iin_5u | 30.653 | 28.538 | 32.08 |
| pm_iin_20u | 81.236 | 82.914 | 79.386 |
| ugf_mhz_iin_20u | 3.1626 | 3.1627 | 3.2988 |
| gain_1k_db_iin_20u | 30.471 | 28.006 | 32.093 |
| pm_iin_50u | 83.301 | 84.981 | 81.608 |
| ugf_mhz_iin_50u | 3.1907 | 3.1826 | 3.3323 |
| gain_1k_db_iin_50u | 30.128 | 27.285 | 31.965 |
| pm_iin_100u | 84.273 | 86.037 | 82.644 |
| ugf_mhz_iin_100u | 3.1939 | 3.1809 | 3.3382 |
| gain_1k_db_iin_100u | 29.701 | 26.469 | 31.759 |
| pm_deg | 71.212 | 71.839 | 70.002 |
| CPU time of the run, s | 50 | 52 | 44 |

- tt: row pm_input, met on the schematic: 71.2118 deg (at least 55) at tt
- ss_cold: row pm_input, met on the schematic: 71.8391 deg (at least 55) at ss_cold
- ff_hot: row pm_input, met on the schematic: 70.002 deg (at least 55) at ff_hot

## bias

Command: `signoff sim signoff/laisense.toml bias --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ibp_ua | 10.019 | 10.002 | 10.033 |
| ibo_ua | 10.007 | 9.9901 | 10.021 |
| idac_ua | 99.98 | 99.813 | 100.18 |
| sum_v | 0.85386 | 0.76832 | 0.93907 |
| CPU time of the run, s | 18 | 17 | 16 |

## supply

Command: `signoff sim signoff/laisense.toml supply --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply_ua_per_v_100k | 3.3209..3.321 | 4.4575..4.4575 | 3.1916..3.1916 |
| supply_ua_per_v_1meg | 6.6174..6.6174 | 15.26..15.26 | 5.5214..5.5214 |
| supply_ua_per_v_2meg5 | 3.3598..3.3598 | 9.8996..9.8996 | 2.0974..2.0974 |
| supply_ua_per_v | 6.6174 | 15.26 | 5.5214 |
| CPU time of the run, s | 19 | 19 | 17 |

## idac_wake

Command: `signoff sim signoff/laisense.toml idac_wake --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| idac_final | 9.9968e-05 | 9.9783e-05 | 0.00010035 |
| release_sum | 2.0629e-07 | 2.0708e-07 | 2.0607e-07 |
| sum_high | 0.85463 | 0.76877 | 0.94053 |
| sum_low | 0.84546 | 0.7538 | 0.92999 |
| vref_level | 0.85391 | 0.76832 | 0.93934 |
| sum_excursion_mv | 8.4555 | 14.518 | 9.3515 |
| pgate_release | 0.55702 | 0.27304 | 0.8258 |
| pgate_final | 0.57141 | 0.29428 | 0.84037 |
| cycle_mean | 6.0879e-05..0.00023849 | 2.6376e-05..0.0001352 | 4.2464e-05..0.00027977 |
| idac_settle_ns | 700 | 950 | 750 |
| idac_final_ua | 99.968 | 99.782 | 100.35 |
| idac_error_400ns_pct | 2.0133 | 4.5592 | 2.1874 |
| pgate_release_mv | -14.392 | -21.239 | -14.57 |
| sum_release_ns | 96.285 | 97.082 | 96.071 |
| CPU time of the run, s | 248 | 282 | 254 |

## stab_dump

Command: `signoff sim signoff/laisense.toml stab_dump --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dump_v_state_0 | 0.88632 | 0.80263 | 0.97255 |
| replica_offset_mv_state_0 | 4.5648 | 6.7832 | 4.7146 |
| ugf | 6.0576e+06..6.0617e+06 | 6.7468e+06..6.7485e+06 | 5.6346e+06..5.6395e+06 |
| phase_ugf | -95.872..-95.818 | -94.724..-94.66 | -95.939..-95.888 |
| gain_1k | 39.083 | 31.931 | 39.561 |
| pm_state_0 | 84.182 | 85.34 | 84.112 |
| ugf_mhz_state_0 | 6.0576 | 6.7468 | 5.6346 |
| gain_1k_db_state_0 | 39.083 | 31.931 | 39.561 |
| dump_v_state_1 | 0.80362 | 0.72853 | 0.88238 |
| replica_offset_mv_state_1 | 4.5648 | 6.7832 | 4.7146 |
| pm_state_1 | 84.129 | 85.276 | 84.061 |
| ugf_mhz_state_1 | 6.0617 | 6.7485 | 5.6395 |
| gain_1k_db_state_1 | 39.083 | 31.931 | 39.561 |
| pm_deg | 84.129 | 85.276 | 84.061 |
| ugf_mhz | 6.0617 | 6.7485 | 5.6395 |
| CPU time of the run, s | 19 | 18 | 17 |

## swing

Command: `signoff sim signoff/laisense.toml swing --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vint_max_v | 1.234 | 1.1238 | 1.3626 |
| vint_min_v | 0.47412 | 0.41164 | 0.52082 |
| limit_high_v | 1.5265 | 1.3833 | 1.6488 |
| limit_low_v | 0.18824 | 0.15258 | 0.21956 |
| margin_high_mv | 292.49 | 259.57 | 286.17 |
| margin_low_mv | 285.88 | 259.06 | 301.26 |
| sum_step_mv | 17.128 | 16.841 | 21.459 |
| sum_settled_mv | 10.379 | 9.8006 | 11.821 |
| CPU time of the run, s | 457 | 540 | 454 |

## Failures

None.
