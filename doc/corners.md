# Corner runs

This file is written by `make corners` (tools/sweep.py). It holds every figure that each bench printed at tt, ss_cold and ff_hot, and the worst of 30 mismatch samples at tt, from `signoff sim` on the schematic (or the extracted core where the configuration gives its layout). The row lines are signoff's own.

These runs simulate Magic's extraction of the drawn core, laisense_core, through its layout key in signoff/laisense.toml (which benches/records.toml includes), and every other block as a schematic. signoff's row lines read "on the schematic" in every `signoff sim` run; the cells that a run simulated as schematics are the ones it names after "Schematic of" in its log.

## model

Command: `signoff sim signoff/laisense.toml model --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| cpu_s | 515 | 505 | 503 |
| wall_s | 499 | 491 | 487 |
| agreement_pct | 0.0894 | 0.0917 | 0.1459 |
| CPU time of the run, s | 520 | 509 | 508 |

- tt: row model_agreement, met on the schematic: 0.0894 %FS (at most 0.5) at tt
- ss_cold: row model_agreement, met on the schematic: 0.0917 %FS (at most 0.5) at ss_cold
- ff_hot: row model_agreement, met on the schematic: 0.1459 %FS (at most 0.5) at ff_hot

## channel

Command: `signoff sim signoff/laisense.toml channel --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wake_cold_ns | 445 | 445 | 445 |
| wake_warm_ns | 445 | 445 | 445 |
| wake_ns | 445 | 445 | 445 |
| transfer_error_pct | 0.014 | 0.0994 | 0.2113 |
| word_error_lsb | 0.0495 | 0.0958 | 0.0442 |
| idd_active_ua | 712.99 | 629.83 | 768.81 |
| sense_level_v | 0.5999 | 0.5305 | 0.6683 |
| sense_wake_min_v | 0.5569 | 0.462 | 0.6334 |
| ibias_pin_v | 0.6197 | 0.673 | 0.5751 |
| cint_pf | 8.0389 | 9.0711 | 7.0691 |
| late_decisions | 0 | 0 | 0 |
| retime_margin_ns | 1.665 | 1.789 | 1.168 |
| sum_step_mv | 20.35 | 19.41 | 25.7 |
| CPU time of the run, s | 445 | 536 | 575 |

- tt: row function_typ, met on the schematic: 0.0495 LSB (at most 0.5) at tt
- tt: row function, met on the schematic: 0.0495 LSB (at most 0.5) at tt
- tt: row transfer_error, met on the schematic: 0.014 %FS (at most 2.5) at tt
- tt: row wakeup, met on the schematic: 445 ns (at most 1000) at tt
- tt: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at tt
- tt: row active_current, met on the schematic: 712.99 uA (at most 850) at tt
- ss_cold: row function_typ, met on the schematic: 0.0958 LSB (at most 0.5) at ss_cold
- ss_cold: row function, met on the schematic: 0.0958 LSB (at most 0.5) at ss_cold
- ss_cold: row transfer_error, met on the schematic: 0.0994 %FS (at most 2.5) at ss_cold
- ss_cold: row wakeup, met on the schematic: 445 ns (at most 1000) at ss_cold
- ss_cold: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at ss_cold
- ss_cold: row active_current, met on the schematic: 629.83 uA (at most 850) at ss_cold
- ff_hot: row function_typ, met on the schematic: 0.0442 LSB (at most 0.5) at ff_hot
- ff_hot: row function, met on the schematic: 0.0442 LSB (at most 0.5) at ff_hot
- ff_hot: row transfer_error, met on the schematic: 0.2113 %FS (at most 2.5) at ff_hot
- ff_hot: row wakeup, met on the schematic: 445 ns (at most 1000) at ff_hot
- ff_hot: row wakeup_stretch, missed on the schematic: 445 ns (at most 400) at ff_hot
- ff_hot: row active_current, met on the schematic: 768.81 uA (at most 850) at ff_hot

## mismatch

Command: `signoff sim signoff/laisense.toml mismatch --corner tt --out OUT --samples 0`

| Figure | tt | ss_cold | ff_hot | tt mismatch |
|---|---|---|---|---|
| charge | -8.8035e-11 | -8.9077e-11 | -8.7221e-11 | -8.8821e-11..-8.6687e-11(sigma 4.45e-13) |
| cint_current | -5.0245e-07 | -5.6696e-07 | -4.4183e-07 | -5.0249e-07..-5.0237e-07(sigma 3.03e-11) |
| block_idac_ua | 99.98 | 99.813 | 100.18 | 98.955..100.85(sigma 0.416) |
| block_ifloor_ua | 5.0028 | 5.1293 | 4.8492 | 4.926..5.1183(sigma 0.0427) |
| transfer_error_pct | 0.0784 | 0.0672 | 0.3538 | 0.0283..0.8963(sigma 0.253) |
| CPU time of the run, s | 30 | 30 | 29 | 852 |

- tt_30_samples: row transfer_error_mismatch, met on the schematic: 0.8963 %FS (at most 2.5) at tt sample 17; 30 values from 0.0283 to 0.8963

## sense

Command: `signoff sim signoff/laisense.toml sense --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sense_max | 0.60225 | 0.53333 | 0.67033 |
| sense_min | 0.59913 | 0.52956 | 0.66756 |
| sense_level_v | 0.59992..0.59992 | 0.53054..0.53054 | 0.66826..0.66826 |
| deviation_mv | 3.1135 | 3.7624 | 2.7752 |
| CPU time of the run, s | 35 | 40 | 29 |

- tt: row sense_deviation, met on the schematic: 3.1135 mV (at most 15) at tt
- ss_cold: row sense_deviation, met on the schematic: 3.7624 mV (at most 15) at ss_cold
- ff_hot: row sense_deviation, met on the schematic: 2.7752 mV (at most 15) at ff_hot

## noise

Command: `signoff sim signoff/laisense.toml noise --corner tt --out OUT`

| Figure | tt temp=27 | tt temp=85 | ss_cold temp=27 | ss_cold temp=85 | ff_hot temp=27 | ff_hot temp=85 |
|---|---|---|---|---|---|---|
| in_rms_na | 31.047 | 31.274 | 29.986 | 30.211 | 32.097 | 32.335 |
| filter_resistor_na | 15.769 | 15.621 | 15.528 | 15.379 | 15.862 | 15.716 |
| CPU time of the run, s | 7 |  | 7 |  | 7 |  |

- tt: row noise, met on the schematic: 31.2739 nA (at most 40) at tt temp=85; 2 values from 31.047 to 31.274
- tt: row noise_stretch, missed on the schematic: 31.2739 nA (at most 25) at tt temp=85; 2 values from 31.047 to 31.274, 2 outside
- ss_cold: row noise, met on the schematic: 30.2107 nA (at most 40) at ss_cold temp=85; 2 values from 29.986 to 30.211
- ss_cold: row noise_stretch, missed on the schematic: 30.2107 nA (at most 25) at ss_cold temp=85; 2 values from 29.986 to 30.211, 2 outside
- ff_hot: row noise, met on the schematic: 32.3352 nA (at most 40) at ff_hot temp=85; 2 values from 32.097 to 32.335
- ff_hot: row noise_stretch, missed on the schematic: 32.3352 nA (at most 25) at ff_hot temp=85; 2 values from 32.097 to 32.335, 2 outside

## powerdown

Command: `signoff sim signoff/laisense.toml powerdown --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| idd_total | -0.00010573 | -0.00010354 | -0.00010864 |
| isense | 0.0001052 | 0.000103 | 0.00010731 |
| vsense | 1.1196 | 0.90013 | 1.3305 |
| idd_ua | 0.5389 | 0.537 | 1.3361 |
| sense_pd_v | 1.1196 | 0.90013 | 1.3305 |
| CPU time of the run, s | 17 | 20 | 21 |

- tt: row powerdown_current, met on the schematic: 0.5389 uA (at most 2) at tt
- ss_cold: row powerdown_current, met on the schematic: 0.537 uA (at most 2) at ss_cold
- ff_hot: row powerdown_current, met on the schematic: 1.3361 uA (at most 2) at ff_hot

## stab_int

Command: `signoff sim signoff/laisense.toml stab_int --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vint_v_sum_low_iin_0 | 0.40418 | 0.31842 | 0.49056 |
| ugf | 8.4807e+07..1.101e+08 | 9.4565e+07..1.4519e+08 | 7.638e+07..8.7301e+07 |
| phase_ugf | -98.947..-92.609 | -99.726..-94.552 | -101.31..-96.195 |
| gain_1k | 69.335..77.611 | 74.555..81.889 | 45.748..60.712 |
| pm_sum_low_iin_0 | 87.391 | 85.448 | 83.239 |
| ugf_mhz_sum_low_iin_0 | 110.1 | 145.19 | 87.301 |
| vint_v_sum_low_iin_20u | 0.40417 | 0.31841 | 0.49053 |
| pm_sum_low_iin_20u | 86.953 | 85.322 | 82.996 |
| ugf_mhz_sum_low_iin_20u | 107.52 | 138.45 | 86.129 |
| vint_v_sum_low_iin_50u | 0.40417 | 0.31841 | 0.4905 |
| pm_sum_low_iin_50u | 86.049 | 84.802 | 82.388 |
| ugf_mhz_sum_low_iin_50u | 103.53 | 128.22 | 84.279 |
| vint_v_sum_low_iin_100u | 0.40416 | 0.3184 | 0.49042 |
| pm_sum_low_iin_100u | 84.258 | 83.261 | 81.128 |
| ugf_mhz_sum_low_iin_100u | 96.914 | 112.06 | 81.441 |
| vint_v_sum_low_iin_120u | 0.40416 | 0.3184 | 0.49039 |
| pm_sum_low_iin_120u | 83.541 | 82.526 | 80.618 |
| ugf_mhz_sum_low_iin_120u | 94.266 | 106.34 | 80.29 |
| vint_v_sum_mid_iin_0 | 0.85416 | 0.7684 | 0.94031 |
| idd_int_ua_sum | 406.55 | 341.23 | 457.58 |
| sum_v_sum | 0.85416 | 0.7684 | 0.94031 |
| pm_sum_mid_iin_0 | 86.618 | 84.832 | 83.534 |
| ugf_mhz_sum_mid_iin_0 | 105.56 | 135.33 | 86.337 |
| vint_v_sum_mid_iin_20u | 0.85415 | 0.7684 | 0.94028 |
| pm_sum_mid_iin_20u | 86.307 | 84.841 | 83.41 |
| ugf_mhz_sum_mid_iin_20u | 102.8 | 128.51 | 84.941 |
| vint_v_sum_mid_iin_50u | 0.85415 | 0.7684 | 0.94022 |
| pm_sum_mid_iin_50u | 85.641 | 84.541 | 82.975 |
| ugf_mhz_sum_mid_iin_50u | 98.623 | 118.69 | 82.928 |
| vint_v_sum_mid_iin_100u | 0.85414 and 70 more | 0.76839 and 70 more | 0.94011 and 70 more |
| CPU time of the run, s | 67 | 80 | 58 |

- tt: row pm_integrator, met on the schematic: 81.0528 deg (at least 55) at tt
- tt: row pm_integrator_sum, met on the schematic: 83.5415 deg (at least 55) at tt
- tt: row pm_integrator_dump, met on the schematic: 81.0528 deg (at least 55) at tt
- ss_cold: row pm_integrator, met on the schematic: 80.2739 deg (at least 55) at ss_cold
- ss_cold: row pm_integrator_sum, met on the schematic: 82.526 deg (at least 55) at ss_cold
- ss_cold: row pm_integrator_dump, met on the schematic: 80.2739 deg (at least 55) at ss_cold
- ff_hot: row pm_integrator, met on the schematic: 78.6935 deg (at least 55) at ff_hot
- ff_hot: row pm_integrator_sum, met on the schematic: 80.6185 deg (at least 55) at ff_hot
- ff_hot: row pm_integrator_dump, met on the schematic: 78.6935 deg (at least 55) at ff_hot

## stab_rgc

Command: `signoff sim signoff/laisense.toml stab_rgc --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ugf | 2.9039e+06..3.1938e+06 | 2.8908e+06..3.1823e+06 | 3.043e+06..3.3382e+06 |
| phase_ugf | -108.79..-95.739 | -108.17..-93.973 | -110.01..-97.373 |
| gain_1k | 29.701..30.653 | 26.469..28.684 | 31.757..32.091 |
| pm_iin_0 | 71.206 | 71.834 | 69.993 |
| ugf_mhz_iin_0 | 2.9039 | 2.8908 | 3.043 |
| gain_1k_db_iin_0 | 30.607 | 28.684 | 31.944 |
| pm_iin_5u | 76.658 | 78.216 | 74.793 |
| ugf_mhz_iin_5u | 3.068 | 3.0771 | 3.1941 |
| gain_1k_db_iin_5u | 30.653 | 28.538 | 32.078 |
| pm_iin_20u | 81.226 | 82.905 | 79.372 |
| ugf_mhz_iin_20u | 3.1624 | 3.1625 | 3.2987 |
| gain_1k_db_iin_20u | 30.471 | 28.006 | 32.091 |
| pm_iin_50u | 83.29 | 84.972 | 81.593 |
| ugf_mhz_iin_50u | 3.1905 | 3.1824 | 3.3322 |
| gain_1k_db_iin_50u | 30.128 | 27.285 | 31.963 |
| pm_iin_100u | 84.261 | 86.027 | 82.627 |
| ugf_mhz_iin_100u | 3.1938 | 3.1807 | 3.3382 |
| gain_1k_db_iin_100u | 29.701 | 26.469 | 31.757 |
| pm_deg | 71.206 | 71.834 | 69.993 |
| CPU time of the run, s | 15 | 17 | 12 |

- tt: row pm_input, met on the schematic: 71.2058 deg (at least 55) at tt
- ss_cold: row pm_input, met on the schematic: 71.8343 deg (at least 55) at ss_cold
- ff_hot: row pm_input, met on the schematic: 69.9932 deg (at least 55) at ff_hot

## bias

Command: `signoff sim signoff/laisense.toml bias --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ibp_ua | 10.019 | 10.002 | 10.033 |
| ibo_ua | 10.007 | 9.9901 | 10.021 |
| idac_ua | 99.98 | 99.813 | 100.18 |
| sum_v | 0.85414 | 0.76839 | 0.94011 |
| CPU time of the run, s | 6 | 6 | 6 |

## supply

Command: `signoff sim signoff/laisense.toml supply --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply_ua_per_v_100k | 3.3201..3.3201 | 4.4569..4.4569 | 3.1908..3.1909 |
| supply_ua_per_v_1meg | 6.6838..6.6838 | 15.32..15.32 | 5.5781..5.5781 |
| supply_ua_per_v_2meg5 | 3.8312..3.8312 | 10.318..10.318 | 2.4569..2.457 |
| supply_ua_per_v | 6.6838 | 15.32 | 5.5781 |
| CPU time of the run, s | 7 | 7 | 6 |

## idac_wake

Command: `signoff sim signoff/laisense.toml idac_wake --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| idac_final | 9.9969e-05 | 9.9786e-05 | 0.00010035 |
| release_sum | 2.0633e-07 | 2.0718e-07 | 2.061e-07 |
| sum_high | 0.85484 | 0.76883 | 0.94114 |
| sum_low | 0.84496 | 0.75515 | 0.92982 |
| vref_level | 0.85391 | 0.76832 | 0.93934 |
| sum_excursion_mv | 8.9508 | 13.171 | 9.5259 |
| pgate_release | 0.5568 | 0.27269 | 0.82566 |
| pgate_final | 0.57141 | 0.29427 | 0.84036 |
| cycle_mean | 7.7946e-05..0.00011939 | 7.864e-05..0.00013106 | 7.1461e-05..0.00012129 |
| idac_settle_ns | 725 | 975 | 775 |
| idac_final_ua | 99.969 | 99.786 | 100.35 |
| idac_error_400ns_pct | 2.1254 | 4.7899 | 2.2589 |
| pgate_release_mv | -14.611 | -21.584 | -14.706 |
| sum_release_ns | 96.334 | 97.184 | 96.103 |
| CPU time of the run, s | 100 | 112 | 96 |

## stab_dump

Command: `signoff sim signoff/laisense.toml stab_dump --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dump_v_state_0 | 0.88632 | 0.80263 | 0.97255 |
| replica_offset_mv_state_0 | 4.5648 | 6.7832 | 4.7146 |
| ugf | 6.0571e+06..6.0612e+06 | 6.7461e+06..6.7478e+06 | 5.6341e+06..5.6388e+06 |
| phase_ugf | -95.872..-95.819 | -94.724..-94.661 | -95.939..-95.888 |
| gain_1k | 39.083 | 31.931 | 39.561 |
| pm_state_0 | 84.181 | 85.339 | 84.112 |
| ugf_mhz_state_0 | 6.0571 | 6.7461 | 5.6341 |
| gain_1k_db_state_0 | 39.083 | 31.931 | 39.561 |
| dump_v_state_1 | 0.80362 | 0.72853 | 0.88238 |
| replica_offset_mv_state_1 | 4.5648 | 6.7832 | 4.7146 |
| pm_state_1 | 84.128 | 85.276 | 84.061 |
| ugf_mhz_state_1 | 6.0612 | 6.7478 | 5.6388 |
| gain_1k_db_state_1 | 39.083 | 31.931 | 39.561 |
| pm_deg | 84.128 | 85.276 | 84.061 |
| ugf_mhz | 6.0612 | 6.7478 | 5.6388 |
| CPU time of the run, s | 8 | 8 | 7 |

## swing

Command: `signoff sim signoff/laisense.toml swing --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vint_max_v | 1.2358 | 1.1269 | 1.3653 |
| vint_min_v | 0.4704 | 0.40585 | 0.51745 |
| limit_high_v | 1.5291 | 1.3845 | 1.6469 |
| limit_low_v | 0.18729 | 0.15369 | 0.22495 |
| margin_high_mv | 293.31 | 257.62 | 281.6 |
| margin_low_mv | 283.11 | 252.16 | 292.51 |
| sum_step_mv | 20.163 | 21.573 | 25.255 |
| sum_settled_mv | 19.53 | 17.084 | 22.809 |
| CPU time of the run, s | 166 | 185 | 155 |

## rtl

Command: `signoff sim signoff/laisense.toml rtl --corner tt --out OUT`

| Figure | tt |
|---|---|
| window_ends | 180 |
| checks | 3044 |
| failures | 0 |
| CPU time of the run, s | 1 |

- tt: row logic_bench, met: 0 (at most 0) at tt

## reset

Command: `signoff sim signoff/laisense.toml reset --corner tt --out OUT`

| Figure | tt |
|---|---|
| samples | 3400 |
| unknown_registers | 0 |
| unknown_outputs | 0 |
| CPU time of the run, s | 1 |

- tt: row logic_reset, met: 0 (at most 0) at tt

## flow

Command: `signoff sim signoff/laisense.toml flow --corner tt --out OUT`

| Figure | tt |
|---|---|
| route_violations | 0 |
| setup_slack_ns | 4.5307 |
| hold_slack_ns | 0.1562 |
| cell_count | 55 |
| area_um2 | 713.18 |
| CPU time of the run, s | 71 |

- tt: row flow_routing, met: 0 (at most 0) at tt
- tt: row flow_setup, met: 4.5307 ns (at least 0) at tt
- tt: row flow_hold, met: 0.1562 ns (at least 0) at tt

## Failures

None.
