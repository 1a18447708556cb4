# Mekra real-number model

model/mekra_lna.sv models the LNA, its two self-test taps and the detector as real-valued
SystemVerilog (Icarus 13, `-g2012`). Its parameters come from a file that the model bench fits at
each corner from block runs of the transistors; model/params_tt.txt holds the typical corner's,
written by `make model_params`.

## Equations

The signal path works on the available source voltage x (half the EMF of the 50 ohm source),
with the input-referred noise n added:

    y      = on(t) * (a1 u + a2 u^2 + a3 u^3),   u = x + n, held at +-x_sat = sqrt(a1 / (3 |a3|))
    rfout  = y - lowpass(y, low_edge_hz), delayed by delay_s

Past x_sat (the cubic's turning point) the output holds its peak rather than folding back. The
first-order high-pass stands for the output coupling, and takes the square term's DC out.
After EN rises, on(t) is 0 for en_delay_s and then 1 - exp(-t / en_tau_s). EN low stops the
output at once.

The noise source is white and Gaussian ($dist_normal, seed from `+mekra_seed`, 1 by default),
redrawn every 20 ps, with the density F k T0 Rs at the available voltage (the source's own
noise included). Its variance is raised by the hold's sinc loss at 2.45 GHz.

With a tap on, the tap's pin voltage changes by tap_in_gain or tap_out_gain (the on tap loads
its pin), and the detector gate sees att_in times the RFIN pin voltage (match times x) or
att_out times rfout. With no tap on, x is shunted and the gate sees nothing. The detector reads
the gate's mean square (low-passed at 2 ns) as an amplitude A, and

    target = det_base_v + step(A)      (det_en and EN high; 0 V otherwise)
    tline  = target through det_tau_s, then through tline_tau_s

step(A) is the detector's DC transfer, a table of 10 points over its whole range, interpolated
linearly in A^2 and held past its last point, so the model shows where the square law ends.
The supply current is on(t) idd_mission_a, plus idd_test_a while the detector is on.

## Parameters

| name | unit | meaning | block run |
|---|---|---|---|
| a1 | V/V | gain into the mixer model at 2.45 GHz, the off taps' load composed in (a2 and a3 likewise) | AC of lna_rf with its inductors and lna_bias |
| a2 | 1/V | square term, from the f1 + f2 product | two-tone transient of the same, -40 dBm a tone |
| a3 | 1/V^2 | cube term, from the third-order products, signed by their part in phase with the tones | the same |
| delay_s | s | group delay at 2.45 GHz | AC, 2.44 to 2.46 GHz |
| low_edge_hz | Hz | low band edge | AC from 1 MHz |
| match | V/V | RFIN pin voltage over the available voltage | AC |
| nf_db | dB | noise figure at 2.45 GHz | .noise |
| en_delay_s, en_tau_s | s | enable dead time and time constant, fitted at 63% and 98% of the core current | transient from zero state |
| idd_mission_a | A | supply current, mission mode | operating point |
| idd_test_a | A | detector's supply current, det_en high | operating point of lna_det with lna_bias |
| tap_in_gain, tap_out_gain | V/V | pin voltage with its tap on over tap off, each 1 / (1 + Z Y) | pin impedances from the lna_rf AC; tap admittances, on and off, from the taps' AC |
| att_in, att_out | V/V | pin to detector gate | AC of both taps (Ct and tsw) with x and lna_det |
| det_base_v | V | TLINE with the detector on and no tone | operating point of lna_det |
| det_amp_k, det_step_k | V | DC transfer: gate amplitude, TLINE above the baseline | 10-level staircase of a 2.45 GHz tone into lna_det |
| det_tau_s | s | detector's own settling, from the tail of the lowest level | the same |
| tline_tau_s | s | TLINE's output resistance into the meter's 10 pF | AC of a test current into TLINE |

Each has a range in model/fit.py (RANGES), which the model checks again when it reads the file:
a parameter that is missing, repeated, unknown, unparsed or out of its range stops the run with
`$fatal`.

## Use

    iverilog -g2012 -o sim.vvp model/mekra_lna.sv your_bench.sv
    vvp -n sim.vvp +mekra_params=model/params_tt.txt [+mekra_seed=N]

Drive rfin at a fixed step of at least 16 samples a period of 2.45 GHz. The timescale is 1 ns
with 1 fs precision.

## Model bench

`signoff sim signoff/mekra.toml model --corner CORNER --samples 0` runs the block runs, the fit
and the model in Icarus: a -40 dBm tone for the gain, two tones of -30 dBm each 20 MHz apart for
IIP3, and 2 us of output noise alone for the NF. model.gain_error_db compares the model's gain
with a whole-circuit AC run of mekra in mission mode (model/model_mekra.sp), which the fit does
not use. A run takes about 80 s.

Figures of the model bench in the CI run of 2026-12-24 at commit e1bde6e, at the five corners
(lna_rf extracted and folded, the rest schematic):

| corner | gain error | model gain | whole circuit | IIP3, model | IIP3, lna_rf at -40 dBm | NF, model | NF, .noise | a1 | a2 | a3 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.000 dB | 16.52 dB | 16.52 dB | -9.9 dBm | -9.8 dBm | 2.88 dB | 2.92 dB | 6.70 | 34.8 | -849 |
| ss_hot | 0.017 dB | 15.86 dB | 15.88 dB | -11.0 dBm | -10.9 dBm | 3.53 dB | 3.52 dB | 6.22 | 34.2 | -1001 |
| ss_cold | 0.006 dB | 17.04 dB | 17.05 dB | -9.5 dBm | -9.5 dBm | 2.33 dB | 2.44 dB | 7.12 | 30.4 | -831 |
| ff_cold | 0.007 dB | 16.86 dB | 16.87 dB | -9.5 dBm | -9.4 dBm | 2.48 dB | 2.52 dB | 6.98 | 36.2 | -803 |
| ff_hot_low | 0.015 dB | 15.22 dB | 15.24 dB | -14.0 dBm | -13.7 dBm | 3.47 dB | 3.63 dB | 5.78 | 44.3 | -1800 |

The model's IIP3 comes from its own two tones at -30 dBm each; lna_rf's from the fit's two-tone
run at -40 dBm each. The model's NF scatters by about 0.1 dB (one sigma) about the fitted one, from the 2000 blocks
of noise that it is read from. In the model bench runs before the RF-path rework, the off taps' load on both pins was 0.08 dB of gain at tt; before
the fit composed it from the taps' admittance, the model stood 0.05 to 0.10 dB above the whole
circuit.

| corner | detector gain | baseline | top of the DC transfer | law 10% short at | TLINE tau | detector tau | enable, 2% | supply, mission / detector |
|---|---|---|---|---|---|---|---|---|
| tt | 449 V/V^2 | 668 mV | 436 mV | 20.7 mV | 39.6 ns | 23.8 ns | 0.27 us | 1.41 / 0.29 mA |
| ss_hot | 331 V/V^2 | 590 mV | 368 mV | 21.9 mV | 43.9 ns | 26.5 ns | 0.33 us | 1.35 / 0.24 mA |
| ss_cold | 618 V/V^2 | 484 mV | 464 mV | 17.9 mV | 44.4 ns | 26.8 ns | 0.33 us | 1.57 / 0.20 mA |
| ff_cold | 584 V/V^2 | 725 mV | 515 mV | 20.1 mV | 35.5 ns | 21.2 ns | 0.22 us | 1.43 / 0.35 mA |
| ff_hot_low | 278 V/V^2 | 648 mV | 330 mV | 21.7 mV | 35.6 ns | 22.1 ns | 0.23 us | 1.19 / 0.31 mA |

## Records

The two records below were run before the RF-path rework (the 1 um core fingers and the earlier
match, model bench runs of 2026-12-24) and have not been rerun on the present circuit.

`make linearity` (outside CI, about 5 minutes) sweeps the model and lna_rf with one tone from
-40 to -4 dBm and the model with two tones, into build/linearity/. At tt the model's P1dB is
-19.7 dBm against lna_rf's -21.5 dBm: the cubic is fitted where IM3 still rises 3 dB per dB, and
above -26 dBm lna_rf compresses faster than a cubic. At -10 dBm the model gives 0.6 dB more gain
than lna_rf (9.06 against 8.44 dB).

`make ceiling` (outside CI, about 5 minutes for tt and ff_hot_low) reads the self-test's steps on the
whole circuit and on the model at -30 dBm and 20 dB above it:

| corner | tone | input step, circuit / model | output step, circuit / model |
|---|---|---|---|
| tt | -30 dBm | 2.97 / 3.03 mV | 100.8 / 102.5 mV |
| tt | -10 dBm | 215 / 256 mV | 467 / 480 mV |
| ff_hot_low | -30 dBm | 1.36 / 1.39 mV | 31.4 / 32.2 mV |
| ff_hot_low | -10 dBm | 115 / 126 mV | 260 / 222 mV |

The circuit's reads at -10 dBm still drift (0.2 to 0.6 mV in 10 ns at the end of the 120 ns read)
and are taken as they stand.

## What the model leaves out

- The band shape: the gain, match and tap attenuations are those of 2.45 GHz, and the delay is
  one group delay; the carrier's phase through the LNA is not modelled.
- Distortion above the cubic: the fifth-order growth that makes lna_rf compress 1.9 dB earlier,
  AM-PM, and memory from the bias lines.
- The delay between the taps' pins and the phase of the attenuations, which matter only with
  both taps on.
- The detector's dependence on anything but the gate's mean square (harmonics count as power),
  and its settling as one time constant at the speed of its lowest level.
- Supply current with EN low, leakage, the kit buffers and the sequencer.
