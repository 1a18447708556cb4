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

Run `signoff sim crossings/mekra.toml ac noise sparam startup biasloop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low,ss_cold_high,ss_hot_high,ff_hot_high,ff_cold_low,sf_cold_low,sf_hot_low,sf_hot_high,fs_cold_low,fs_cold_high,fs_hot_high,ss_hot_bcs,ss_cold_bcs,ff_cold_wcs,ff_hot_wcs --samples 0 -j 3 --out build/crossings/short` on 2026-12-25, lna_rf extracted, the rest schematic.

| corner | gain (dB) | NF (dB) | S11 (dB) | K | start-up (us) | core (mA) | power (mW) | follower (uA) | follower (mW) | loop PM (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 17.04 | 2.87 | -27.3 | 15.2 | 0.23 | 0.851 | 1.82 | 503 | 0.604 | 91.8 |
| ss_hot | 16.31 | 3.51 | -20.9 | 16.1 | 0.30 | 0.816 | 1.57 | 482 | 0.521 | 96.5 |
| ss_cold | 17.21 | 2.49 | -19.4 | 14.5 | 0.33 | 0.818 | 1.58 | 497 | 0.537 | 95.1 |
| ff_cold | 17.49 | 2.43 | -19.7 | 14.4 | 0.19 | 0.864 | 2.02 | 499 | 0.659 | 85.6 |
| ff_hot_low | 16.21 | 3.48 | -16.5 | 16.2 | 0.21 | 0.803 | 1.55 | 470 | 0.507 | 91.1 |
| ss_cold_high | 17.83 | 2.39 | -18.6 | 14.1 | 0.25 | 0.908 | 2.14 | 548 | 0.723 | 89.4 |
| ss_hot_high | 17.04 | 3.35 | -20.9 | 15.7 | 0.27 | 0.912 | 2.12 | 531 | 0.701 | 93.7 |
| ff_hot_high | 16.92 | 3.32 | -17.4 | 15.9 | 0.20 | 0.885 | 2.05 | 496 | 0.655 | 90.0 |
| ff_cold_low | 16.87 | 2.54 | -18.8 | 14.7 | 0.19 | 0.783 | 1.52 | 469 | 0.506 | 89.6 |
| sf_cold_low | 17.17 | 2.46 | -27.9 | 14.5 | 0.24 | 0.816 | 1.58 | 495 | 0.535 | 92.4 |
| sf_hot_low | 16.40 | 3.43 | -22.8 | 16.1 | 0.25 | 0.825 | 1.59 | 486 | 0.525 | 93.5 |
| sf_hot_high | 17.09 | 3.28 | -25.5 | 15.7 | 0.23 | 0.911 | 2.12 | 524 | 0.691 | 92.0 |
| fs_cold_low | 16.90 | 2.54 | -27.7 | 14.8 | 0.24 | 0.781 | 1.52 | 474 | 0.512 | 92.9 |
| fs_cold_high | 17.52 | 2.43 | -26.5 | 14.5 | 0.22 | 0.867 | 2.04 | 510 | 0.673 | 87.4 |
| fs_hot_high | 16.90 | 3.34 | -24.1 | 16.0 | 0.23 | 0.886 | 2.06 | 504 | 0.666 | 92.0 |
| ss_hot_bcs | 16.27 | 3.51 | -15.7 | 16.8 | 0.24 | 0.816 | 1.56 | 473 | 0.511 | 92.2 |
| ss_cold_bcs | 17.18 | 2.50 | -18.3 | 15.0 | 0.28 | 0.817 | 1.58 | 489 | 0.528 | 92.0 |
| ff_cold_wcs | 17.53 | 2.43 | -18.3 | 13.9 | 0.24 | 0.865 | 2.05 | 517 | 0.683 | 86.6 |
| ff_hot_wcs | 16.96 | 3.32 | -20.1 | 15.3 | 0.25 | 0.886 | 2.07 | 514 | 0.678 | 92.3 |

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
| ss_hot_bcs | 0.38 | -0.38 | **-62** (limit 0) | 15.91 | 16.30 | 223.5 | 1.34 | 52.1 | 16.34 |
| ss_cold_high | 0.45 | -0.45 | **-309** (limit 0) | 17.56 | 18.02 | 276.1 | 5.18 | 295.7 | 17.99 |
| ff_hot_wcs | 0.44 | -0.44 | **-140** (limit 0) | 16.99 | 17.44 | 424.2 | 2.49 | 124.5 | 17.12 |

## Failed runs

None: every run printed its figures.
