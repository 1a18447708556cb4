# Crossings

Written by crossings/report.py from the runs of `make crossings`; do not edit by hand.

Every figure below is from the schematic (leaf cells netlisted from xschem). A bold figure
misses the specification's limit, or for the test-circuit current and the two steps the plan's
target (at most 10 nA, at least 1 mV, at most 500 mV); the limit stands beside it. The power
limit holds at tt only.

## Corners

| corner | process | VDD (V) | temperature (C) | res, cap, hbt | reason |
|---|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typ, typ, typ | locked corner of the specification |
| ss_hot | ss | 1.08 | 85 | wcs, wcs, wcs | locked corner of the specification |
| ss_cold | ss | 1.08 | -20 | wcs, wcs, wcs | locked corner of the specification |
| ff_cold | ff | 1.32 | -20 | bcs, bcs, bcs | locked corner of the specification |
| ss_cold_high | ss | 1.32 | -20 | wcs, wcs, wcs | slow and cold at high supply: ss_cold at the other end of the supply range |
| ss_hot_high | ss | 1.32 | 85 | wcs, wcs, wcs | slow and hot at high supply: ss_hot at the other end of the supply range |
| ff_hot_low | ff | 1.08 | 85 | bcs, bcs, bcs | fast and hot at low supply: fast silicon where the core has the least headroom |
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

Run `signoff sim crossings/mekra.toml ac noise sparam startup biasloop --corner tt,ss_hot,ss_cold,ff_cold,ss_cold_high,ss_hot_high,ff_hot_low,ff_hot_high,ff_cold_low,sf_cold_low,sf_hot_low,sf_hot_high,fs_cold_low,fs_cold_high,fs_hot_high,ss_hot_bcs,ss_cold_bcs,ff_cold_wcs,ff_hot_wcs --samples 0 -j 3 --out build/crossings/short` on 2026-12-24, schematic.

| corner | gain (dB) | NF (dB) | S11 (dB) | K | start-up (us) | power (mW) | loop PM (deg) |
|---|---|---|---|---|---|---|---|
| tt | 17.31 | 2.86 | -18.8 | 12.4 | 0.27 | 1.70 | 92.4 |
| ss_hot | 16.83 | 3.35 | -22.7 | 13.7 | 0.33 | 1.46 | 103.9 |
| ss_cold | 17.74 | 2.34 | -18.3 | 11.7 | 0.33 | 1.68 | 98.6 |
| ff_cold | 17.57 | 2.52 | -15.9 | 11.3 | 0.22 | 1.91 | 82.2 |
| ss_cold_high | 18.28 | 2.27 | -17.0 | 11.3 | 0.31 | 2.22 | 86.5 |
| ss_hot_high | 17.48 | 3.23 | -20.5 | 13.3 | 0.32 | 1.91 | 95.0 |
| ff_hot_low | 16.17 | 3.61 | -15.0 | 13.3 | 0.23 | 1.31 | 97.4 |
| ff_hot_high | 16.93 | 3.46 | -15.3 | 12.9 | 0.22 | 1.71 | 91.7 |
| ff_cold_low | 16.98 | 2.60 | -15.9 | 11.6 | 0.22 | 1.45 | 89.8 |
| sf_cold_low | 17.54 | 2.41 | -18.5 | 11.4 | 0.27 | 1.63 | 92.5 |
| sf_hot_low | 16.70 | 3.41 | -18.7 | 13.3 | 0.28 | 1.43 | 98.8 |
| sf_hot_high | 17.37 | 3.29 | -18.7 | 13.0 | 0.27 | 1.86 | 93.2 |
| fs_cold_low | 17.17 | 2.51 | -18.7 | 12.0 | 0.26 | 1.49 | 96.4 |
| fs_cold_high | 17.74 | 2.43 | -17.7 | 11.6 | 0.26 | 1.98 | 84.6 |
| fs_hot_high | 17.08 | 3.36 | -18.4 | 13.4 | 0.26 | 1.75 | 94.5 |
| ss_hot_bcs | 16.64 | 3.54 | -14.6 | 13.9 | 0.25 | 1.44 | 101.8 |
| ss_cold_bcs | 17.61 | 2.48 | -15.9 | 11.7 | 0.25 | 1.66 | 98.9 |
| ff_cold_wcs | 17.66 | 2.38 | -17.2 | 11.3 | 0.29 | 1.93 | 82.7 |
| ff_hot_wcs | 17.05 | 3.28 | -20.3 | 12.9 | 0.29 | 1.72 | 91.8 |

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
| tt | 0.495 | 0.0122 | 0.0618 | 0.132 | 0.289 | 0.000138 |
| ss_hot | 0.449 | 0.114 | 0.0281 | 0.0577 | 0.247 | 0.00214 |
| ss_cold | 0.0327 | 0.00115 | 0.00696 | 0.0115 | 0.013 | 2.89e-05 |
| ff_cold | 1.46 | 0.0236 | 0.279 | 0.469 | 0.685 | 0.000165 |
| ss_cold_high | 0.0956 | 0.00239 | 0.022 | 0.0338 | 0.0374 | 2.89e-05 |
| ss_hot_high | 0.63 | 0.121 | 0.0614 | 0.104 | 0.342 | 0.00223 |
| ff_hot_low | **18.3** (limit 10) | 1.09 | 0.223 | 2.59 | 14.4 | 0.0126 |
| ff_hot_high | **22.9** (limit 10) | 1.14 | 0.598 | 3.48 | 17.7 | 0.0129 |
| ff_cold_low | 0.61 | 0.0118 | 0.0907 | 0.173 | 0.334 | 0.000164 |
| sf_cold_low | 0.169 | 0.00661 | 0.0259 | 0.0454 | 0.0913 | 4.62e-05 |
| sf_hot_low | 5.72 | 0.601 | 0.0757 | 0.216 | 4.82 | 0.00735 |
| sf_hot_high | 7.07 | 0.629 | 0.161 | 0.356 | 5.92 | 0.00755 |
| fs_cold_low | 0.17 | 0.00206 | 0.0355 | 0.0638 | 0.0684 | 0.000107 |
| fs_cold_high | 0.533 | 0.00426 | 0.124 | 0.197 | 0.207 | 0.000107 |
| fs_hot_high | 4.32 | 0.207 | 0.265 | 1.53 | 2.32 | 0.00322 |
| ss_hot_bcs | 0.449 | 0.114 | 0.0281 | 0.0577 | 0.247 | 0.00214 |
| ss_cold_bcs | 0.0327 | 0.00115 | 0.00696 | 0.0115 | 0.013 | 2.89e-05 |
| ff_cold_wcs | 1.46 | 0.0236 | 0.279 | 0.469 | 0.685 | 0.000165 |
| ff_hot_wcs | **22.9** (limit 10) | 1.14 | 0.598 | 3.48 | 17.7 | 0.0129 |

## Whole-circuit system bench

Run `signoff sim crossings/mekra.toml system --corner ss_hot_bcs,ss_cold_high --samples 0 -j 2 --out build/crossings/system` on 2026-12-24, schematic.

| corner | self-test error (dB) | estimate (dB) | AC gain RFIN to RFOUT (dB) | baseline (mV) | input step (mV) | output step (mV) | tone gain (dB) |
|---|---|---|---|---|---|---|---|
| ss_hot_bcs | 0.49 | 15.46 | 15.94 | 428.9 | 1.21 | 42.6 | 16.69 |
| ss_cold_high | 0.87 | 16.97 | 17.84 | 613.4 | 5.71 | 284.3 | 18.45 |

## Failed runs

None: every run printed its figures.
