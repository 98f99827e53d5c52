# Records

This file is written by `make records` (tools/sweep.py). The overload steps, the wake-up after a long power-down and the swing limiter's steps are too long for CI, so they run here at tt, ss_cold and ff_hot with `signoff sim` on benches/records.toml. They are recorded and gate nothing.

These runs simulate Magic's extraction of the drawn core, laisense_core, through its layout key in signoff/laisense.toml (which benches/records.toml includes), and every other block as a schematic. signoff's row lines read "on the schematic" in every `signoff sim` run; the cells that a run simulated as schematics are the ones it names after "Schematic of" in its log.

## overload

Command: `signoff sim benches/records.toml overload --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| recovery_from_low_ns | 581.25 | 581.25 | 581.25 |
| recovery_from_high_ns | 381.25 | 381.25 | 381.25 |
| vint_ripple_low_mv | 0.0629 | 1.244 | 0.1121 |
| sum_ripple_low_mv | 340.54 | 336.83 | 335.02 |
| vint_at_low_limit_v | 0.0004 | 0.0184 | 0.0013 |
| vint_ripple_high_mv | 2.682 | 1.9993 | 1.5198 |
| sum_ripple_high_mv | 2.2906 | 1.9518 | 1.3659 |
| vint_at_high_limit_v | 1.8 | 1.62 | 1.9714 |
| sense_min_low_v | 0.3615 | 0.3267 | 0.3967 |
| sense_min_high_v | 0.598 | 0.5285 | 0.6668 |
| CPU time of the run, s | 516 | 472 | 454 |

## long_powerdown

Command: `signoff sim benches/records.toml long_powerdown --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wake_burst_ns | 445 | 445 | 445 |
| sense_min_burst_v | 0.5569 | 0.462 | 0.6334 |
| wake_after_long_pd_ns | 445 | 445 | 445 |
| sense_min_after_long_pd_v | 0.5552 | 0.4617 | 0.633 |
| CPU time of the run, s | 471 | 573 | 529 |

## swing_step

Command: `signoff sim benches/records.toml swing_step --corner tt --out OUT`

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vint_hold_low_v | 0.00046129 | 0.018548 | 0.0014506 |
| vint_ring_low_mv | 0.097676 | 0.1068 | 0.13522 |
| sum_ring_low_mv | 0.070461 | 0.090332 | 0.09448 |
| vint_overshoot_low_mv | 0.050407 | 0.067617 | 0.04373 |
| recovery_low_ns | 260 | 310 | 235 |
| sum_after_low_mv | 346.69 | 469.83 | 272.05 |
| vint_hold_high_v | 1.7998 | 1.6192 | 1.9715 |
| vint_ring_high_mv | 9.5725 | 10.351 | 4.0895 |
| sum_ring_high_mv | 21.184 | 18.918 | 3.0158 |
| vint_overshoot_high_mv | 1.6001 | 0.82419 | 1.6527 |
| recovery_high_ns | 185 | 185 | 185 |
| sum_after_high_mv | 151.73 | 138.99 | 146.28 |
| CPU time of the run, s | 209 | 281 | 239 |

## Failures

None.

## Envelope record

This record runs the SystemVerilog model of the channel (model/laisense_model.sv with the decimator RTL) in Icarus, with the sensed current following a random amplitude envelope, and measures the in-band quantization floor of the word. It comes from the model alone and gates nothing. `make envelope` runs it (tools/envelope.py), and this section is written by hand from its output; `make records` keeps it.

Each chip at 3.84 Mcps gets a new random level, drawn uniformly with a fixed seed and shaped by a raised-cosine pulse with a roll-off of 0.22. The record is scaled to span 10 to 90 uA (density 0.05 to 0.85), which keeps the word clear of its saturation at 7. Each word is compared with its ideal, the sum over its window of the model's own density for each cycle's current, with the loop's one-cycle delay. The floor is the power of that error between 10 kHz and 1.92 MHz, through a Hann window, in dB relative to a full-scale sine of the word (4 LSB of amplitude, spanning the 100 uA full scale). Gain and offset of the block figures do not enter the floor, because the ideal follows the model's own transfer. The run fails if any unsaturated word lies more than one count from its ideal.

| Parameter file | Words at 5 MHz | Seed | Floor, 10 kHz to 1.92 MHz | Saturated words |
|---|---|---|---|---|
| tests/cases/envelope_nominal_parameters.txt (nominal figures) | 65536 | 384 | -19.4 dBFS (-82.2 dBFS/Hz) | 0 |
| Written by the model bench at tt on the extracted core (`make model`) | 65536 | 384 | -19.3 dBFS (-82.2 dBFS/Hz) | 0 |

The floor is that of a 3-bit word whose error is close to white: a uniform error of one LSB in the 2.5 MHz band of the word rate gives -21 dBFS in the 1.92 MHz band. You can repeat the first row with `make envelope` (about 20 s on one core), and the second with `make envelope PARAMETERS=path` on the model_parameters.txt that the model bench leaves in its run folder.
