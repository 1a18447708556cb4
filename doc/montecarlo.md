# Statistics run

Written by montecarlo/report.py from the runs of `make montecarlo`; do not edit by hand.

Mismatch draws at tt with seed 2027, which CI does not use, on the configuration montecarlo/mekra.toml
(lna_rf extracted, the rest schematic). Sigma is the sample standard deviation (n - 1) of the draws that gave the figure.
A draw that gave a row no figure is a failed draw: it is counted in the row and listed with its
reason below.

## Runs

| run | command | date | commit | exit status | minutes | draws |
|---|---|---|---|---|---|---|
| short benches | `signoff sim montecarlo/mekra.toml ac noise sparam startup --corner tt --samples 50 --seed 2027 -j 4 --out build/montecarlo/short` | 2026-12-25 | 1eebd28 | 0 | 4.5 | 50 |
| system bench | `signoff sim montecarlo/mekra.toml system --corner tt --samples 40 --seed 2027 -j 8 --out build/montecarlo/system` | 2026-12-25 | 7c9c91d | 0 | 44.5 | 40 |

## Rows

| row | figure | unit | bound | draws | with figure | failed | outside bound | mean | sigma | minimum | maximum |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mc_gain | ac.gain_db | dB | at least 12 | 50 | 50 | 0 | 0 | 16.93 | 0.1461 | 16.66 | 17.28 |
| mc_noise_figure | noise.nf_db | dB | at most 5 | 50 | 50 | 0 | 0 | 2.881 | 0.0569 | 2.762 | 2.978 |
| mc_s11 | sparam.s11_db | dB | at most -7 | 50 | 50 | 0 | 0 | -26.56 | 1.795 | -29.05 | -23.45 |
| mc_stability | sparam.k_min |  | at least 1.0001 | 50 | 50 | 0 | 0 | 15.65 | 0.2259 | 15 | 16.07 |
| mc_startup | startup.settle_us | us | at most 1 | 50 | 50 | 0 | 0 | 0.5176 | 0.09824 | 0.3639 | 0.693 |
| mc_power | startup.power_mw | mW | at most 2.6 | 50 | 50 | 0 | 0 | 1.812 | 0.07182 | 1.664 | 2.012 |
| mc_core_current | startup.core_ma | mA | none (spread) | 50 | 50 | 0 | 0 | 0.8541 | 0.05431 | 0.7657 | 0.9518 |
| mc_follower_current | startup.follower_ua | uA | none (spread) | 50 | 50 | 0 | 0 | 493.6 | 32.17 | 421.6 | 577.1 |
| mc_selftest | system.selftest_error_db | dB | at most 1.5 | 40 | 40 | 0 | 0 | 0.41 | 0.0496 | 0.3201 | 0.5151 |
| mc_selftest_noise | system.selftest_noise_error_db | dB | at most 1.5 | 40 | 40 | 0 | 0 | 0.6786 | 0.05467 | 0.5834 | 0.789 |
| mc_selftest_refusals | system.selftest_refused |  | at most 0 | 40 | 40 | 0 | 0 | 0 | 0 | 0 | 0 |
| mc_baseline | system.vbase_mv | mV | none (spread) | 40 | 40 | 0 | 0 | 273.6 | 91.08 | 118.5 | 485.2 |
| mc_selftest_signed | system.selftest_signed_db | dB | none (spread) | 40 | 40 | 0 | 0 | -0.41 | 0.0496 | -0.5151 | -0.3201 |
| mc_readchain_headroom | system.readchain_headroom_mv | mV | none (spread) | 40 | 40 | 0 | 0 | -144.3 | 9.049 | -163.1 | -124.5 |

## Spread for the datasheet

- core current (startup.core_ma): sigma 0.05431 mA, mean 0.8541 mA, 50 draws
- follower current (startup.follower_ua): sigma 32.17 uA, mean 493.6 uA, 50 draws
- mission power (startup.power_mw): sigma 0.07182 mW, mean 1.812 mW, 50 draws
- detector baseline (system.vbase_mv): sigma 91.08 mV, mean 273.6 mV, 40 draws
- signed self-test error (system.selftest_signed_db): sigma 0.0496 dB, mean -0.41 dB, 40 draws
- least read-chain headroom (system.readchain_headroom_mv): -163.1 mV
- estimate_db less ref_gain_rf_db, from the system draws' logs: mean -0.41 dB, sigma 0.0496 dB, minimum -0.5152 dB, maximum -0.3201 dB, 40 draws

## Failed draws

None: every draw gave every row its figure.

## Figures absent from the run

None.

## Benches that could not run

None.
