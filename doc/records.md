# Records

This file is written by `make records` (tools/sweep.py). The overload steps, the wake-up after a long power-down and the swing limiter's steps are too long for CI, so they run here at tt, ss_cold and ff_hot with `signoff sim` on benches/records.toml. They are recorded and gate nothing.

These runs simulate Magic's extraction of the drawn core, laisense_core, through its layout key in signoff/laisense.toml (which benches/records.toml includes), and every other block as a schematic. signoff's row lines read "on the schematic" in every `signoff sim` run; the cells that a run simulated as schematics are the ones it names after "Schematic of" in its log.

## overload

Command: `signoff sim benches/records.toml overload --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| recovery_from_low_ns | 581.25 | 581.25 | 581.25 |
| recovery_from_high_ns | 381.25 | 381.25 | 381.25 |
| vint_ripple_low_mv | 0.0385 | 1.2836 | 0.0693 |
| sum_ripple_low_mv | 342 | 340.88 | 336.14 |
| vint_at_low_limit_v | 0.0036 | 0.0185 | 0.0037 |
| vint_ripple_high_mv | 3.3875 | 2.2583 | 1.6701 |
| sum_ripple_high_mv | 2.7616 | 2.1625 | 1.4434 |
| vint_at_high_limit_v | 1.7999 | 1.62 | 1.9596 |
| sense_min_low_v | 0.3613 | 0.3263 | 0.3968 |
| sense_min_high_v | 0.5979 | 0.5284 | 0.6669 |
| CPU time of the run, s | 1797 | 1776 | 1782 |

## long_powerdown

Command: `signoff sim benches/records.toml long_powerdown --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wake_burst_ns | 445 | 445 | 445 |
| sense_min_burst_v | 0.5592 | 0.4554 | 0.6374 |
| wake_after_long_pd_ns | 445 | 445 | 445 |
| sense_min_after_long_pd_v | 0.5575 | 0.4554 | 0.637 |
| CPU time of the run, s | 1816 | 1879 | 1782 |

## swing_step

Command: `signoff sim benches/records.toml swing_step --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vint_hold_low_v | 0.0036269 | 0.01864 | 0.0037342 |
| vint_ring_low_mv | 0.094854 | 0.11989 | 0.13638 |
| sum_ring_low_mv | 0.06834 | 0.096546 | 0.095822 |
| vint_overshoot_low_mv | 0.051106 | 0.080228 | 0.076473 |
| recovery_low_ns | 260 | 310 | 210 |
| sum_after_low_mv | 323.69 | 450.06 | 246.74 |
| vint_hold_high_v | 1.7998 | 1.62 | 1.9603 |
| vint_ring_high_mv | 7.7745 | 2.4991 | 4.1175 |
| sum_ring_high_mv | 9.8395 | 1.7969 | 2.6115 |
| vint_overshoot_high_mv | 2.6435 | 1.212 | 0.55185 |
| recovery_high_ns | 185 | 185 | 185 |
| sum_after_high_mv | 147.64 | 137.43 | 155.83 |
| CPU time of the run, s | 635 | 724 | 664 |

## Failures

None.
