# Crossings

Written by crossings/report.py from the runs of `make crossings`; do not edit by hand.

Every figure below comes from the netlists that the configuration names (lna_rf extracted, the rest schematic). A bold figure
misses the specification's limit, or for the test-circuit current and the two steps the plan's
target (at most 10 nA, at least 1 mV, at most 500 mV); the limit stands beside it. The power
limit holds at tt only. The follower's current is its quiescent current at the mission-mode
operating point of the startup bench. The start-up is the core current's settling to 2% after
EN, which the startup bench raises a while after VDD, as the port table asks (benches/startup.sp).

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

Run `signoff sim crossings/mekra.toml ac noise sparam startup biasloop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low,ss_cold_high,ss_hot_high,ff_hot_high,ff_cold_low,sf_cold_low,sf_hot_low,sf_hot_high,fs_cold_low,fs_cold_high,fs_hot_high,ss_hot_bcs,ss_cold_bcs,ff_cold_wcs,ff_hot_wcs --samples 0 -j 3 --out build/crossings/short` on 2026-12-25, lna_rf extracted, the rest schematic.

| corner | gain (dB) | NF (dB) | S11 (dB) | K | start-up (us) | core (mA) | power (mW) | follower (uA) | follower (mW) | loop PM (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16.95 | 2.88 | -26.7 | 15.7 | 0.57 | 0.852 | 1.82 | 503 | 0.603 | 83.7 |
| ss_hot | 16.22 | 3.52 | -21.2 | 16.6 | 0.82 | 0.816 | 1.57 | 481 | 0.520 | 100.3 |
| ss_cold | 17.12 | 2.50 | -19.6 | 14.9 | 0.90 | 0.814 | 1.58 | 496 | 0.536 | 89.1 |
| ff_cold | 17.40 | 2.43 | -19.4 | 14.8 | 0.40 | 0.867 | 2.03 | 498 | 0.658 | 68.5 |
| ff_hot_low | 16.11 | 3.49 | -16.3 | 16.7 | 0.47 | 0.809 | 1.55 | 469 | 0.506 | 95.3 |
| ss_cold_high | 17.74 | 2.40 | -18.8 | 14.5 | 0.68 | 0.903 | 2.13 | 547 | 0.723 | 73.8 |
| ss_hot_high | 16.95 | 3.36 | -21.2 | 16.1 | 0.67 | 0.912 | 2.12 | 530 | 0.700 | 87.4 |
| ff_hot_high | 16.82 | 3.33 | -17.3 | 16.3 | 0.40 | 0.892 | 2.06 | 496 | 0.654 | 83.5 |
| ff_cold_low | 16.78 | 2.54 | -18.6 | 15.1 | 0.48 | 0.785 | 1.52 | 468 | 0.506 | 80.1 |
| sf_cold_low | 17.09 | 2.47 | -28.7 | 14.9 | 0.64 | 0.815 | 1.58 | 495 | 0.534 | 84.9 |
| sf_hot_low | 16.30 | 3.44 | -22.6 | 16.5 | 0.61 | 0.828 | 1.59 | 486 | 0.525 | 98.2 |
| sf_hot_high | 17.00 | 3.29 | -25.1 | 16.1 | 0.50 | 0.914 | 2.12 | 523 | 0.691 | 86.2 |
| fs_cold_low | 16.81 | 2.55 | -27.0 | 15.3 | 0.64 | 0.780 | 1.52 | 473 | 0.511 | 82.9 |
| fs_cold_high | 17.43 | 2.44 | -27.1 | 14.9 | 0.54 | 0.866 | 2.03 | 509 | 0.672 | 70.6 |
| fs_hot_high | 16.81 | 3.35 | -23.7 | 16.4 | 0.54 | 0.889 | 2.06 | 504 | 0.665 | 85.3 |
| ss_hot_bcs | 16.17 | 3.53 | -15.6 | 17.3 | 0.60 | 0.821 | 1.56 | 472 | 0.510 | 101.7 |
| ss_cold_bcs | 17.09 | 2.50 | -18.1 | 15.4 | 0.70 | 0.819 | 1.58 | 488 | 0.527 | 93.3 |
| ff_cold_wcs | 17.44 | 2.44 | -18.6 | 14.3 | 0.53 | 0.861 | 2.04 | 516 | 0.682 | 68.2 |
| ff_hot_wcs | 16.87 | 3.33 | -20.4 | 15.7 | 0.52 | 0.886 | 2.07 | 513 | 0.677 | 82.1 |

## Test-circuit current in mission mode

From the startup bench of the same run, at the mission-mode operating point after its transient
(EN high, det_en, sel_in and sel_out low). lna_det, both tsw and the x shunt's NOR have a supply
net of their own in mekra (vdd_test), read at its terminal; the idet line is fed through the
detector, so it is in that part. The buffers that drive det_en, sel_in and sel_out have a supply
of their own in the bench. The
sequencer's logic has no transistor netlist yet and is not counted, nor are the well-to-substrate
diodes, which the kit's schematic models do not hold.

| corner | test circuits (nA) | vdd_test | buffers |
|---|---|---|---|
| tt | 0.441 | 0.152 | 0.289 |
| ss_hot | 0.404 | 0.157 | 0.247 |
| ss_cold | 0.0295 | 0.0165 | 0.013 |
| ff_cold | 1.37 | 0.682 | 0.685 |
| ff_hot_low | **16** (limit 10) | 1.54 | 14.4 |
| ss_cold_high | 0.0891 | 0.0517 | 0.0374 |
| ss_hot_high | 0.573 | 0.231 | 0.342 |
| ff_hot_high | **20.2** (limit 10) | 2.46 | 17.7 |
| ff_cold_low | 0.556 | 0.222 | 0.334 |
| sf_cold_low | 0.151 | 0.06 | 0.0913 |
| sf_hot_low | 5.54 | 0.727 | 4.82 |
| sf_hot_high | 6.85 | 0.928 | 5.92 |
| fs_cold_low | 0.156 | 0.0881 | 0.0684 |
| fs_cold_high | 0.511 | 0.304 | 0.207 |
| fs_hot_high | 3.12 | 0.804 | 2.32 |
| ss_hot_bcs | 0.404 | 0.157 | 0.247 |
| ss_cold_bcs | 0.0295 | 0.0165 | 0.013 |
| ff_cold_wcs | 1.37 | 0.682 | 0.685 |
| ff_hot_wcs | **20.2** (limit 10) | 2.46 | 17.7 |

## Whole-circuit system bench

Run `signoff sim crossings/mekra.toml system --corner ss_hot_bcs,ss_cold_high,ff_hot_wcs --samples 0 -j 3 --out build/crossings/system` on 2026-12-25, lna_rf extracted, the rest schematic.

| corner | self-test error (dB) | signed error (dB) | read headroom (mV) | estimate (dB) | AC gain RFIN to RFOUT (dB) | baseline (mV) | input step (mV) | output step (mV) | tone gain (dB) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_bcs | 0.38 | -0.38 | **-61** (limit 0) | 15.81 | 16.19 | 223.5 | 1.34 | 51.0 | 16.25 |
| ss_cold_high | 0.45 | -0.45 | **-304** (limit 0) | 17.48 | 17.93 | 276.1 | 5.18 | 289.9 | 17.90 |
| ff_hot_wcs | 0.44 | -0.44 | **-137** (limit 0) | 16.91 | 17.34 | 424.2 | 2.49 | 121.9 | 17.03 |

## Failed runs

None: every run printed its figures.
