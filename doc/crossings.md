# Crossings

Written by crossings/report.py from the runs of `make crossings`; do not edit by hand.

Every figure below comes from the netlists that the configuration names (lna_rf extracted, the rest schematic). A bold figure
misses the specification's limit, or for the test-circuit current and the two steps the plan's
target (at most 10 nA, at least 1 mV, at most 500 mV); the limit stands beside it. The power
limit holds at tt only. The follower's current is its quiescent current at the mission-mode
operating point of the startup bench.

## Corners

| corner | process | VDD (V) | temperature (C) | res, cap, hbt | reason |
|---|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typ, typ, typ | locked corner of the specification |
| ss_hot | ss | 1.08 | 85 | wcs, wcs, wcs | locked corner of the specification |
| ss_cold | ss | 1.08 | -20 | wcs, wcs, wcs | locked corner of the specification |
| ff_cold | ff | 1.32 | -20 | bcs, bcs, bcs | locked corner of the specification |
| ff_hot_low | ff | 1.08 | 85 | bcs, bcs, bcs | fast and hot at low supply: the lowest gain and highest noise figure of the crossings |
| ss_cold_high | ss | 1.32 | -20 | wcs, wcs, wcs | slow and cold at high supply: ss_cold at the other end of the supply range |
| ss_hot_high | ss | 1.32 | 85 | wcs, wcs, wcs | slow and hot at high supply: ss_hot at the other end of the supply range |
| ff_hot_high | ff | 1.32 | 85 | bcs, bcs, bcs | fast, hot and high supply: where every off device leaks most |
| ff_cold_low | ff | 1.08 | -20 | bcs, bcs, bcs | fast and cold at low supply: ff_cold at the other end of the supply range |
| sf_cold_low | sf | 1.08 | -20 | typ, typ, typ | slow NMOS against fast PMOS, cold and low supply: the skewed inverter with the least headroom |
| sf_hot_low | sf | 1.08 | 85 | typ, typ, typ | slow NMOS against fast PMOS, hot and low supply: the weakest NMOS |
| sf_hot_high | sf | 1.32 | 85 | typ, typ, typ | slow NMOS against fast PMOS, hot and high supply: PMOS leakage on skewed silicon |
| fs_cold_low | fs | 1.08 | -20 | typ, typ, typ | fast NMOS against slow PMOS, cold and low supply: the other skew with the least headroom |
| fs_cold_high | fs | 1.32 | -20 | typ, typ, typ | fast NMOS against slow PMOS, cold and high supply: the strongest NMOS |
| fs_hot_high | fs | 1.32 | 85 | typ, typ, typ | fast NMOS against slow PMOS, hot and high supply: NMOS leakage on skewed silicon |
| ss_hot_bcs | ss | 1.08 | 85 | bcs, bcs, bcs | slow transistors with low resistors and capacitors: the core's and the detector's resistors at their smallest |
| ss_cold_bcs | ss | 1.08 | -20 | bcs, bcs, bcs | the same when cold |
| ff_cold_wcs | ff | 1.32 | -20 | wcs, wcs, wcs | fast transistors with high resistors and capacitors: the most gain into the heaviest load |
| ff_hot_wcs | ff | 1.32 | 85 | wcs, wcs, wcs | the same when hot, where the detector's baseline is highest |

## Short benches

Run `signoff sim crossings/mekra.toml ac noise sparam startup biasloop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low,ss_cold_high,ss_hot_high,ff_hot_high,ff_cold_low,sf_cold_low,sf_hot_low,sf_hot_high,fs_cold_low,fs_cold_high,fs_hot_high,ss_hot_bcs,ss_cold_bcs,ff_cold_wcs,ff_hot_wcs --samples 0 -j 3 --out build/crossings/short` on 2026-12-24, lna_rf extracted, the rest schematic.

| corner | gain (dB) | NF (dB) | S11 (dB) | K | start-up (us) | power (mW) | follower (uA) | follower (mW) | loop PM (deg) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 16.29 | 2.93 | -26.6 | 17.1 | 0.27 | 1.70 | 490 | 0.588 | 92.1 |
| ss_hot | 15.61 | 3.52 | -20.7 | 18.0 | 0.33 | 1.47 | 437 | 0.472 | 103.7 |
| ss_cold | 16.79 | 2.44 | -19.0 | 15.9 | 0.33 | 1.70 | 651 | 0.703 | 98.3 |
| ff_cold | 16.66 | 2.52 | -18.8 | 16.2 | 0.22 | 1.89 | 525 | 0.693 | 81.7 |
| ff_hot_low | 15.03 | 3.64 | -16.2 | 18.4 | 0.23 | 1.29 | 318 | 0.343 | 97.0 |
| ss_cold_high | 17.30 | 2.38 | -18.7 | 15.6 | 0.32 | 2.24 | 713 | 0.941 | 86.3 |
| ss_hot_high | 16.23 | 3.40 | -20.9 | 17.7 | 0.32 | 1.92 | 467 | 0.617 | 94.7 |
| ff_hot_high | 15.73 | 3.49 | -16.8 | 18.1 | 0.22 | 1.68 | 340 | 0.449 | 91.3 |
| ff_cold_low | 16.12 | 2.60 | -18.5 | 16.5 | 0.22 | 1.44 | 481 | 0.519 | 89.4 |
| sf_cold_low | 16.68 | 2.44 | -27.5 | 15.9 | 0.28 | 1.64 | 614 | 0.663 | 92.3 |
| sf_hot_low | 15.57 | 3.49 | -23.0 | 18.0 | 0.28 | 1.43 | 408 | 0.441 | 98.5 |
| sf_hot_high | 16.20 | 3.36 | -24.6 | 17.7 | 0.28 | 1.86 | 435 | 0.574 | 92.9 |
| fs_cold_low | 16.26 | 2.57 | -27.4 | 16.5 | 0.27 | 1.49 | 518 | 0.559 | 95.8 |
| fs_cold_high | 16.80 | 2.49 | -28.4 | 16.2 | 0.26 | 1.97 | 570 | 0.752 | 84.2 |
| fs_hot_high | 15.85 | 3.46 | -23.1 | 18.1 | 0.27 | 1.73 | 368 | 0.486 | 94.0 |
| ss_hot_bcs | 15.54 | 3.53 | -16.0 | 18.8 | 0.25 | 1.45 | 424 | 0.457 | 101.5 |
| ss_cold_bcs | 16.75 | 2.45 | -18.7 | 16.4 | 0.25 | 1.68 | 638 | 0.689 | 98.6 |
| ff_cold_wcs | 16.68 | 2.52 | -19.1 | 15.7 | 0.30 | 1.91 | 544 | 0.719 | 82.3 |
| ff_hot_wcs | 15.77 | 3.49 | -20.6 | 17.4 | 0.30 | 1.69 | 352 | 0.465 | 91.4 |

## Test-circuit current in mission mode

From the startup bench of the same run, at the mission-mode operating point after its transient
(EN high, det_en, sel_in and sel_out low). Each part is drawn from a supply at the VDD terminals
of its devices (PMOS sources and wells). The buffers that drive det_en, sel_in and sel_out have a
supply of their own in the bench. The idet line's part is the channel current of its NMOS in the
bias, which is fed partly through the detector's rail switch, so the sum errs high. The
sequencer's logic has no transistor netlist yet and is not counted, nor are the well-to-substrate
diodes, which the kit's schematic models do not hold.

| corner | test circuits (nA) | lna_det | tsw, both | x shunt NOR | buffers | idet line |
|---|---|---|---|---|---|---|
| tt | 0.441 | 0.0122 | 0.0618 | 0.0776 | 0.289 | 0.000138 |
| ss_hot | 0.406 | 0.114 | 0.0281 | 0.0148 | 0.247 | 0.00214 |
| ss_cold | 0.0295 | 0.00115 | 0.00696 | 0.00836 | 0.013 | 2.89e-05 |
| ff_cold | 1.37 | 0.0236 | 0.279 | 0.379 | 0.685 | 0.000165 |
| ff_hot_low | **16** (limit 10) | 1.09 | 0.223 | 0.232 | 14.4 | 0.0126 |
| ss_cold_high | 0.0891 | 0.00239 | 0.022 | 0.0273 | 0.0374 | 2.89e-05 |
| ss_hot_high | 0.575 | 0.121 | 0.0614 | 0.0492 | 0.342 | 0.00223 |
| ff_hot_high | **20.2** (limit 10) | 1.14 | 0.598 | 0.727 | 17.7 | 0.0129 |
| ff_cold_low | 0.556 | 0.0118 | 0.0907 | 0.119 | 0.334 | 0.000164 |
| sf_cold_low | 0.151 | 0.00661 | 0.0259 | 0.0275 | 0.0913 | 4.62e-05 |
| sf_hot_low | 5.55 | 0.601 | 0.0757 | 0.05 | 4.82 | 0.00736 |
| sf_hot_high | 6.85 | 0.629 | 0.161 | 0.138 | 5.92 | 0.00755 |
| fs_cold_low | 0.157 | 0.00206 | 0.0355 | 0.0505 | 0.0684 | 0.000107 |
| fs_cold_high | 0.511 | 0.00426 | 0.124 | 0.175 | 0.207 | 0.000107 |
| fs_hot_high | 3.12 | 0.207 | 0.265 | 0.332 | 2.32 | 0.00322 |
| ss_hot_bcs | 0.406 | 0.114 | 0.0281 | 0.0148 | 0.247 | 0.00214 |
| ss_cold_bcs | 0.0295 | 0.00115 | 0.00696 | 0.00836 | 0.013 | 2.89e-05 |
| ff_cold_wcs | 1.37 | 0.0236 | 0.279 | 0.379 | 0.685 | 0.000165 |
| ff_hot_wcs | **20.2** (limit 10) | 1.14 | 0.598 | 0.727 | 17.7 | 0.0129 |

## Whole-circuit system bench

Run `signoff sim crossings/mekra.toml system --corner ss_hot_bcs,ss_cold_high --samples 0 -j 2 --out build/crossings/system` on 2026-12-24, lna_rf extracted, the rest schematic.

| corner | self-test error (dB) | estimate (dB) | AC gain RFIN to RFOUT (dB) | baseline (mV) | input step (mV) | output step (mV) | tone gain (dB) |
|---|---|---|---|---|---|---|---|
| ss_hot_bcs | 0.45 | 15.12 | 15.57 | 498.1 | 1.08 | 35.3 | 15.58 |
| ss_cold_high | 0.90 | 16.62 | 17.52 | 704.3 | 5.46 | 250.8 | 17.48 |

## Failed runs

None: every run printed its figures.
