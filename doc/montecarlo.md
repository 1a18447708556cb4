# Statistics run

Written by montecarlo/report.py from the runs of `make montecarlo`; do not edit by hand.

Mismatch draws at tt with seed 2027, which CI does not use, on the configuration montecarlo/mekra.toml
(lna_rf extracted, the rest schematic). Sigma is the sample standard deviation (n - 1) of the draws that gave the figure.
A draw that gave a row no figure is a failed draw: it is counted in the row and listed with its
reason below.

## Runs

| run | command | date | commit | exit status | minutes | draws |
|---|---|---|---|---|---|---|
| short benches | `signoff sim montecarlo/mekra.toml ac noise sparam startup --corner tt --samples 50 --seed 2027 -j 6 --out build/montecarlo/short` | 2026-12-25 | d13c65d | 1 | 1.8 | 50 |
| system bench | `signoff sim montecarlo/mekra.toml system --corner tt --samples 40 --seed 2027 -j 6 --out build/montecarlo/system` | 2026-12-25 | d13c65d | 0 | 59.3 | 40 |

## Rows

| row | figure | unit | bound | draws | with figure | failed | outside bound | mean | sigma | minimum | maximum |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mc_gain | ac.gain_db | dB | at least 12 | 50 | 44 | 6 | 0 | 17.06 | 0.1452 | 16.63 | 17.42 |
| mc_noise_figure | noise.nf_db | dB | at most 5 | 50 | 44 | 6 | 0 | 2.858 | 0.05667 | 2.726 | 3.014 |
| mc_s11 | sparam.s11_db | dB | at most -7 | 50 | 44 | 6 | 0 | -26.96 | 1.575 | -29.03 | -22.67 |
| mc_stability | sparam.k_min |  | at least 1.0001 | 50 | 44 | 6 | 0 | 15.16 | 0.2448 | 14.62 | 15.78 |
| mc_startup | startup.settle_us | us | at most 1 | 50 | 50 | 0 | 0 | 0.252 | 0.002345 | 0.2458 | 0.2565 |
| mc_power | startup.power_mw | mW | at most 2.6 | 50 | 50 | 0 | 0 | 1.819 | 0.08276 | 1.604 | 2.045 |
| mc_core_current | startup.core_ma | mA | none (spread) | 50 | 50 | 0 | 0 | 0.856 | 0.05888 | 0.7312 | 0.9811 |
| mc_follower_current | startup.follower_ua | uA | none (spread) | 50 | 50 | 0 | 0 | 496.3 | 27.62 | 434.2 | 563.1 |
| mc_selftest | system.selftest_error_db | dB | at most 1.5 | 40 | 40 | 0 | 0 | 0.4221 | 0.05287 | 0.2693 | 0.5055 |
| mc_baseline | system.vbase_mv | mV | none (spread) | 40 | 40 | 0 | 0 | 299.5 | 86.98 | 146.5 | 476.2 |
| mc_selftest_signed | system.selftest_signed_db | dB | none (spread) | 40 | 40 | 0 | 0 | -0.4221 | 0.05287 | -0.5055 | -0.2693 |
| mc_readchain_headroom | system.readchain_headroom_mv | mV | none (spread) | 40 | 40 | 0 | 0 | -148.7 | 7.711 | -164.2 | -136.1 |

## Spread for the datasheet

- core current (startup.core_ma): sigma 0.05888 mA, mean 0.856 mA, 50 draws
- follower current (startup.follower_ua): sigma 27.62 uA, mean 496.3 uA, 50 draws
- mission power (startup.power_mw): sigma 0.08276 mW, mean 1.819 mW, 50 draws
- detector baseline (system.vbase_mv): sigma 86.98 mV, mean 299.5 mV, 40 draws
- signed self-test error (system.selftest_signed_db): sigma 0.05287 dB, mean -0.4221 dB, 40 draws
- least read-chain headroom (system.readchain_headroom_mv): -164.2 mV
- estimate_db less ref_gain_rf_db, from the system draws' logs: mean -0.4221 dB, sigma 0.05286 dB, minimum -0.5055 dB, maximum -0.2693 dB, 40 draws

## Failed draws

- ac draw 20270007 (mc_gain): ERROR: core output more than 0.15 V from mid-supply
- ac draw 20270022 (mc_gain): ERROR: core output more than 0.15 V from mid-supply
- ac draw 20270029 (mc_gain): ERROR: core output more than 0.15 V from mid-supply
- ac draw 20270032 (mc_gain): ERROR: core output more than 0.15 V from mid-supply
- ac draw 20270037 (mc_gain): ERROR: core output more than 0.15 V from mid-supply
- ac draw 20270050 (mc_gain): ERROR: core output more than 0.15 V from mid-supply
- noise draw 20270007 (mc_noise_figure): ERROR: core output more than 0.15 V from mid-supply
- noise draw 20270022 (mc_noise_figure): ERROR: core output more than 0.15 V from mid-supply
- noise draw 20270029 (mc_noise_figure): ERROR: core output more than 0.15 V from mid-supply
- noise draw 20270032 (mc_noise_figure): ERROR: core output more than 0.15 V from mid-supply
- noise draw 20270037 (mc_noise_figure): ERROR: core output more than 0.15 V from mid-supply
- noise draw 20270050 (mc_noise_figure): ERROR: core output more than 0.15 V from mid-supply
- sparam draw 20270007 (mc_s11, mc_stability): ERROR: core output more than 0.15 V from mid-supply
- sparam draw 20270022 (mc_s11, mc_stability): ERROR: core output more than 0.15 V from mid-supply
- sparam draw 20270029 (mc_s11, mc_stability): ERROR: core output more than 0.15 V from mid-supply
- sparam draw 20270032 (mc_s11, mc_stability): ERROR: core output more than 0.15 V from mid-supply
- sparam draw 20270037 (mc_s11, mc_stability): ERROR: core output more than 0.15 V from mid-supply
- sparam draw 20270050 (mc_s11, mc_stability): ERROR: core output more than 0.15 V from mid-supply

## Figures absent from the run

None.

## Benches that could not run

None.
