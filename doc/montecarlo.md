# Statistics run

Written by montecarlo/report.py from the runs of `make montecarlo`; do not edit by hand.

Mismatch draws at tt with seed 2027, which CI does not use, on the configuration montecarlo/mekra.toml
(lna_rf extracted, the rest schematic). Sigma is the sample standard deviation (n - 1) of the draws that gave the figure.
A draw that gave a row no figure is a failed draw: it is counted in the row and listed with its
reason below.

## Runs

| run | command | date | commit | exit status | minutes | draws |
|---|---|---|---|---|---|---|
| short benches | `signoff sim montecarlo/mekra.toml ac noise sparam startup --corner tt --samples 50 --seed 2027 -j 7 --out build/montecarlo/short` | 2026-12-25 | 5668a4e | 1 | 1.8 | 50 |
| system bench | `signoff sim montecarlo/mekra.toml system --corner tt --samples 40 --seed 2027 -j 7 --out build/montecarlo/system` | 2026-12-25 | 5668a4e | 0 | 54.3 | 40 |

## Rows

| row | figure | unit | bound | draws | with figure | failed | outside bound | mean | sigma | minimum | maximum |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mc_gain | ac.gain_db | dB | at least 12 | 50 | 46 | 4 | 0 | 17.07 | 0.1395 | 16.66 | 17.43 |
| mc_noise_figure | noise.nf_db | dB | at most 5 | 50 | 46 | 4 | 0 | 2.849 | 0.05452 | 2.721 | 3.001 |
| mc_s11 | sparam.s11_db | dB | at most -7 | 50 | 46 | 4 | 0 | -27.1 | 1.457 | -29.12 | -23.14 |
| mc_stability | sparam.k_min |  | at least 1.0001 | 50 | 46 | 4 | 0 | 15.14 | 0.2439 | 14.57 | 15.76 |
| mc_startup | startup.settle_us | us | at most 1 | 50 | 50 | 0 | 0 | 0.2277 | 0.001396 | 0.2241 | 0.2311 |
| mc_power | startup.power_mw | mW | at most 2.6 | 50 | 50 | 0 | 0 | 1.836 | 0.08297 | 1.62 | 2.062 |
| mc_core_current | startup.core_ma | mA | none (spread) | 50 | 50 | 0 | 0 | 0.8697 | 0.05892 | 0.7444 | 0.994 |
| mc_follower_current | startup.follower_ua | uA | none (spread) | 50 | 50 | 0 | 0 | 496.3 | 27.62 | 434.2 | 563.1 |
| mc_selftest | system.selftest_error_db | dB | at most 1.5 | 40 | 40 | 0 | 0 | 0.4227 | 0.05256 | 0.271 | 0.5049 |
| mc_baseline | system.vbase_mv | mV | none (spread) | 40 | 40 | 0 | 0 | 299.5 | 86.98 | 146.5 | 476.2 |
| mc_selftest_signed | system.selftest_signed_db | dB | none (spread) | 40 | 40 | 0 | 0 | -0.4227 | 0.05256 | -0.5049 | -0.271 |
| mc_readchain_headroom | system.readchain_headroom_mv | mV | none (spread) | 40 | 40 | 0 | 0 | -149.3 | 7.73 | -165.2 | -136.6 |

## Spread for the datasheet

- core current (startup.core_ma): sigma 0.05892 mA, mean 0.8697 mA, 50 draws
- follower current (startup.follower_ua): sigma 27.62 uA, mean 496.3 uA, 50 draws
- mission power (startup.power_mw): sigma 0.08297 mW, mean 1.836 mW, 50 draws
- detector baseline (system.vbase_mv): sigma 86.98 mV, mean 299.5 mV, 40 draws
- signed self-test error (system.selftest_signed_db): sigma 0.05256 dB, mean -0.4227 dB, 40 draws
- least read-chain headroom (system.readchain_headroom_mv): -165.2 mV
- estimate_db less ref_gain_rf_db, from the system draws' logs: mean -0.4227 dB, sigma 0.05257 dB, minimum -0.505 dB, maximum -0.2709 dB, 40 draws

## Failed draws

- ac draw 20270007 (mc_gain): ERROR: core output more than 0.15 V from mid-supply
- ac draw 20270022 (mc_gain): ERROR: core output more than 0.15 V from mid-supply
- ac draw 20270029 (mc_gain): ERROR: core output more than 0.15 V from mid-supply
- ac draw 20270032 (mc_gain): ERROR: core output more than 0.15 V from mid-supply
- noise draw 20270007 (mc_noise_figure): ERROR: core output more than 0.15 V from mid-supply
- noise draw 20270022 (mc_noise_figure): ERROR: core output more than 0.15 V from mid-supply
- noise draw 20270029 (mc_noise_figure): ERROR: core output more than 0.15 V from mid-supply
- noise draw 20270032 (mc_noise_figure): ERROR: core output more than 0.15 V from mid-supply
- sparam draw 20270007 (mc_s11, mc_stability): ERROR: core output more than 0.15 V from mid-supply
- sparam draw 20270022 (mc_s11, mc_stability): ERROR: core output more than 0.15 V from mid-supply
- sparam draw 20270029 (mc_s11, mc_stability): ERROR: core output more than 0.15 V from mid-supply
- sparam draw 20270032 (mc_s11, mc_stability): ERROR: core output more than 0.15 V from mid-supply

## Figures absent from the run

None.

## Benches that could not run

None.
