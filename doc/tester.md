# Production self-test

The production tester checks Mekra's gain from DC readings of TLINE. The sequencer mekra_seq
connects the detector in turn to nothing (baseline), to RFIN (input) and to RFOUT (output) while a
-30 dBm tone drives RFIN. The tester runs this sequence 64 times and averages the readings of each
step. The gain estimate is

    estimate_db = 20 log10 sqrt((output - base) / (input - base))

from those means, with no constant and no trim. tester/procedure.py computes it from the readings and
rejects a set of readings that cannot give a gain.

Figures come from the system run unless a section names another: `signoff sim signoff/mekra.toml
system --samples 10 -j 8` on commit fcf1d7c, 2026-12-25, at the five corners and ten mismatch samples
at tt, with lna_rf extracted and the bias, detector and taps schematic.

## Set-up

| pin | tester connection |
|---|---|
| VDD, VSS | 1.2 V supply (1.08 to 1.32 V) |
| IREF | 10 uA sourced into the pin |
| EN | CMOS driver, low at power-up |
| RFIN | 50 ohm RF source, off until the tone step |
| RFOUT | the mixer model's load (150 fF in parallel with 2 kohm) or the product's mixer |
| TLINE | DC meter, 1 Mohm or more in parallel with at most 10 pF |
| TCK, TSEL, TDI | CMOS drivers, low; TCK at most 14 MHz |
| TDO | CMOS input |

## Sequence

1. Raise VDD with EN low. Keep EN low for at least 20 ns after VDD is valid, because the sequencer
   has no power-on reset and EN is its reset.
2. Raise EN. Wait at least 1 us and 3 TCK rising edges. The core current settles to 2% within
   0.90 us at ss_cold, the slowest of the corners and crossings, with EN raised 200 ns after VDD
   (startup bench, `make crossings` at commit 1eebd28); EN raised 100 to 400 ns after VDD settles
   within 0.89 to 0.90 us there (the same bench with `--at en_at`). The sequencer leaves reset on
   the second TCK edge.
3. Turn on the tone: -30 dBm available at 2.45 GHz from 50 ohm (20 mV peak open-circuit, 10 mV
   peak into a matched RFIN). It must be on at least 0.5 us before the baseline is read. The tone
   moves TLINE by about 5 uV through the bias lines, which settle in about 450 ns at tt (the system
   bench's notes).
4. Shift START, wait for TDO, then shift NEXT into the baseline step. In the baseline, input and
   output steps, wait 1 us after the command that begins the step is taken, then read TLINE as its
   mean over 100 us, and shift NEXT into the next step.
5. After the output reading, shift START instead of NEXT: the warm-up begins again with det_en
   still high. Repeat steps 4 and 5 until 64 sequences have been read.
6. After the 64th output reading, shift NEXT (to idle) or STOP. det_en falls, both taps open, and
   the part is back in mission mode. Turn off the tone.
7. Write VDD and the 192 readings to a file and run `python3 tester/procedure.py READINGS`.

At a 10 MHz TCK the 64 sequences take about 20 ms.

Commands are three bits, shifted MSB first on TDI. TDI is sampled on TCK rising edges while TSEL is
high. A command is taken on the first TCK rising edge with TSEL low after exactly three bits. A frame
of another length, or an unknown code, is ignored and leaves the step as it was, so the tester must
send exactly three bits. It changes TSEL and TDI on TCK falling edges.

| command | code | action |
|---|---|---|
| START | 101 | warm-up from any step: det_en high, x shunted |
| NEXT | 110 | from the warm-up to the baseline, then to input, output and idle; ignored until TDO is high |
| STOP | 011 | to idle from any step |

TDO goes low when a step begins and high once the step has dwelt its count: 8 TCK for the warm-up
and 6 TCK for each reading step. A step is held until the next command is taken, so a reading of
100 us, or of any length, sees a settled TLINE.

## Timing of the readings

The system bench plays the tester at 13.9 MHz (72 ns TCK). It holds each step a fixed number of TCK
after the command that begins it and reads TLINE as a 60 ns average ending 2 ns before the next
command is taken.

| step | taps | bench hold | TDO high after | TLINE last off its reading by 10 uV, tt / ss_hot / ff_cold |
|---|---|---|---|---|
| warm-up | x shunted, detector on | 9 TCK, 648 ns | 8 TCK | 540 / 600 / 478 ns after START is taken |
| baseline | x shunted | 7 TCK, 504 ns | 6 TCK | 64 / 54 / 66 ns, the tone's onset |
| input | tsw_in on | 7 TCK, 504 ns | 6 TCK | 302 / 344 / 282 ns |
| output | tsw_out on | 7 TCK, 504 ns | 6 TCK | 496 / 396 / 490 ns |

The last column comes from the TLINE record of the CI run of 2026-12-24 at commit e1bde6e (2 ns
steps), against the bench's reading of
the same step; it is measured from the command that begins the step. The baseline settles during
the warm-up, so the warm-up is held until TLINE is within 10 uV of it. From the output step, START
takes TLINE back to the baseline within the warm-up in the same way.

Over the five corners of the CI run of 2026-12-24 at commit e1bde6e, no reading moved by more than
37.9 uV inside its 60 ns window (input reading at ss_cold, 1.2% of its 3.11 mV step); the bench drops
the estimate when a reading drifts by more than 2% of the input step. The model bench fits TLINE's
time constant at 44 ns at ss_cold in the same run. We set the tester's wait at 1 us after each
command is taken, more than 20 of those time constants, before the 100 us reading.

## Read noise

TLINE carries the flicker noise of the detector: its bias diode M6 and square-law device M7 give a
third each at 1 Hz, the read diode M8 a fifth, and the idet mirror M5 and the cancel M10 most of the
rest. A longer reading does not average flicker noise away. Two single readings differ by about
0.45 mV rms whatever the meter's aperture, against input steps of 1.5 to 3.6 mV, so one sequence
gave an estimate with 0.58 to 1.28 dB of noise sigma over the five corners (doc/failures.md). Over
64 sequences the baseline and input readings alternate, and the flicker noise of their averaged
difference falls as the square root of the count, as a chopper's does.

The system bench runs .noise of v(tline) from 10 mHz to 1 GHz in each read state (detector on, the
taps as in the step, no tone) on the transient's netlist and mismatch draw, and integrates the
largest density of the three states against the readout of this procedure: 64 sequences at a 10 MHz
TCK, each reading a 100 us mean started 1 us after its command. ngspice has no periodic noise
analysis and its devices are silent in transient, so this is an estimate from .noise. The tester's
meter adds its own noise, which is not included. Its row, selftest_noise, holds the self-test error
plus three noise sigmas within 1.5 dB at every corner and sample.

The system run gives:

| run | baseline mV | input step mV | output step mV | TLINE at 1 Hz uV/sqrt(Hz) | averaged input step noise uV rms | signed error dB | noise sigma dB | error plus three sigma dB |
|---|---|---|---|---|---|---|---|---|
| tt | 284.4 | 2.79 | 133.8 | 295 | 58.8 | -0.41 | 0.090 | 0.68 |
| ss_hot | 272.0 | 1.76 | 79.0 | 299 | 59.5 | -0.40 | 0.145 | 0.83 |
| ss_cold | 199.0 | 3.64 | 184.7 | 294 | 58.8 | -0.44 | 0.069 | 0.65 |
| ff_cold | 293.5 | 3.52 | 168.9 | 286 | 56.8 | -0.43 | 0.069 | 0.63 |
| ff_hot_low | 302.7 | 1.46 | 54.8 | 262 | 51.9 | -0.40 | 0.153 | 0.86 |
| ten samples at tt | 180.0 to 369.4 | 2.64 to 2.88 | 124.9 to 138.5 | 257 to 319 | 51.3 to 63.3 | -0.44 to -0.35 | 0.084 to 0.096 | 0.62 to 0.73 |

A slower tester spreads the readings further apart, which lets a little more flicker noise in: at
a 1 MHz TCK with 20 us waits the figure is 0.90 dB at ff_hot_low, against 0.86 dB. Sixteen and 32
sequences give 1.32 and 1.05 dB there, and a 10 us aperture 0.94 dB, where TLINE's white noise
(about 0.9 uV/sqrt(Hz)) starts to count (benches/readnoise.py on the densities of the run of commit
54ea9f2, whose circuit is the same).

## Estimate and checks

tester/procedure.py reads a file of `name = V` lines: `vdd`, the supply that the tester applies,
once, and `base`, `input` and `output`, the TLINE readings in volts, 64 of each. It judges the mean
of each step's readings and exits 0 with `estimate_db = X`, 1 with `fail: REASON`, or 2 with
`error: REASON`. A failed part gets no gain number.

| check | fails when | exit |
|---|---|---|
| reading file | a reading is missing, unknown or not a number, VDD is given twice, or a step is read other than 64 times | 2 |
| TLINE range | a reading lies outside 0 to 1.32 V (meter or contact fault) | 1 |
| no read current | baseline under 40 mV, where the read chain reads the input step low | 1 |
| input step sign | input below the baseline (detector, input tap or meter fault) | 1 |
| output step sign | output below the baseline (detector, output tap or meter fault) | 1 |
| tone missing | input step under 1 mV | 1 |
| tone too strong | output step over 0.5 V, where the detector leaves its square law | 1 |
| gain under 0 dB | input step over the output step (a broken tap or core) | 1 |
| tone too strong | input step over 31.5 mV, the 0.5 V ceiling divided by the power ratio of 12 dB | 1 |
| read headroom | output reading over VDD - 0.42 V, where the read chain compresses the output step | 1 |

A VDD outside 1.08 to 1.32 V, or not a number, fails before the readings are judged.

### Windows on the baseline

The baseline is the eighth of M7's current that the 7/8 cancel leaves, read through the 100:1
mirror, so a mismatch of M7 against the cancel moves it by about a third: 118 to 485 mV over the
statistics run's draws at tt (doc/montecarlo.md). The read chain's gain holds over most of that
span but not at its ends. As the read current falls, the cancel's output conductance takes a
growing share of the tone's current from the read diode, so the input step reads low and the
estimate high; near VDD the read mirror and its cascode leave saturation and the output step reads
low. The tester does not know the part's corner, so it puts one floor on the baseline and one
level under VDD on the output reading, set where the chain's own error in the estimate leaves its
budget at the worst corner or crossing.

The budget comes from the specification's 1.5 dB row. A good part's estimate reads 0.32 to 0.52 dB
under its gain (system run and statistics run), and three sigma of read noise add at most 0.46 dB
(Read noise, above). At the top, where the chain's error adds to that, -0.3 dB leaves 0.2 dB of
margin. At the floor the chain reads high, against the systematic error, so +1.0 dB there leaves
0.3 dB.

`make readchain` runs lna_det alone, schematic, from an ideal 10 uA idet at the 19 corners and crossings. A DC
current drawn from the read diode's node, from -2.5 to 5 uA, moves the read current as that
mismatch does; the deck's own tone steps, turned into currents at the same node, give at each
baseline the estimate's error against the nominal baseline's (readchain/window.py). The floor
column is the lowest baseline whose error stays within the budget, the top column the highest
output reading, and the margins are the procedure's 40 mV floor and VDD - 0.42 V level against them.
Run on commit 0f93291, 2026-12-25:

| corner | nominal baseline mV | lowest baseline mV | floor margin mV | highest output reading mV | VDD less it mV | level margin mV |
|---|---|---|---|---|---|---|
| tt | 278.3 | 18.5 | 21.5 | 839 | 361 | 59.3 |
| ss_hot | 272.6 | 22.0 | 18.0 | 700 | 380 | 39.7 |
| ss_cold | 199.6 | 17.7 | 22.3 | 728 | 352 | 68.0 |
| ff_cold | 279.4 | 16.0 | 24.0 | 971 | 349 | 71.2 |
| ff_hot_low | 297.3 | 28.2 | 11.8 | 709 | 371 | 49.1 |
| ss_cold_high | 268.9 | 16.3 | 23.7 | 983 | 337 | 83.0 |
| ss_hot_high | 327.9 | 21.0 | 19.0 | 919 | 401 | 18.8 |
| ff_hot_high | 334.8 | 28.3 | 11.7 | 922 | 398 | 22.1 |
| ff_cold_low | 237.6 | 17.0 | 23.0 | 752 | 328 | 91.9 |
| sf_cold_low | 217.7 | 18.2 | 21.8 | 761 | 319 | 100.6 |
| sf_hot_low | 284.0 | 26.6 | 13.4 | 712 | 368 | 52.4 |
| sf_hot_high | 330.0 | 26.4 | 13.6 | 924 | 396 | 24.4 |
| fs_cold_low | 229.9 | 16.5 | 23.5 | 733 | 347 | 73.3 |
| fs_cold_high | 282.2 | 15.4 | 24.6 | 971 | 349 | 70.6 |
| fs_hot_high | 338.2 | 20.5 | 19.5 | 911 | 409 | 10.6 |
| ss_hot_bcs | 223.9 | 18.0 | 22.0 | 671 | 409 | 10.9 |
| ss_cold_bcs | 164.1 | 14.4 | 25.6 | 665 | 415 | 4.6 |
| ff_cold_wcs | 339.9 | 19.4 | 20.6 | 991 | 329 | 90.8 |
| ff_hot_wcs | 407.5 | 34.7 | 5.3 | 932 | 388 | 31.7 |

The deck's steps are at or over the whole circuit's (143 against 134 mV of output step at tt), so
the top errs low. A part under the floor or over the level is refused with the levels in its reason
and no gain; a part under 40 mV at a slow or cold corner would still read within the budget, but
the same baseline at ff, 1.32 V, 85 C would not, and the tester cannot tell them apart. The system
bench puts every corner's and sample's readings through tester/procedure.py and prints
selftest_refused, 1 for a part that meets the self-test row but gets no estimate; its rows hold it
at 0 at every corner, over CI's samples and over the statistics run's draws.

The detector's cancel is static: no node is held, so a reading does not drift with the meter's
integration time; the system bench holds the input and output reads 9 TCK.

The checks run in the order of the table. TLINE cannot rise above VDD, so a part whose baseline sits
within 0.5 V of VDD can never show an output step over
0.5 V. The input step's ceiling catches a strong tone there: with 12 dB or more, an input step over
31.5 mV means an output step over 0.5 V.

The floor and the ceilings hold a margin over what a good part reads at -30 dBm. In the system run
the input step is 1.46 mV at least (ff_hot_low) and 2.64 mV at least across the samples, and the
output step 185 mV at most (ss_cold). At the crossings where the detector reads least and most, the
steps are 1.34 mV (ss_hot_bcs), and 5.18 mV and 290 mV (ss_cold_high; doc/crossings.md).

## Limits

The specification's self-test row holds the estimate within 1.5 dB of the AC voltage gain from RFIN
to RFOUT, untrimmed, at every corner and across a fixed-seed mismatch run.

| run (system run) | estimate | AC gain RFIN to RFOUT | error |
|---|---|---|---|
| tt | 16.80 dB | 17.22 dB | 0.41 dB |
| five corners | 15.76 to 17.05 dB | 16.16 to 17.50 dB | 0.40 to 0.44 dB |
| ten samples at tt | 16.62 to 17.02 dB | 16.97 to 17.39 dB | 0.35 to 0.44 dB |

The estimate reads 0.35 to 0.44 dB under the AC gain in every run, and its read noise over 64
sequences adds at most 0.46 dB at three sigma (Read noise, above). A part passes the self-test when
the procedure gives an estimate and the estimate lies inside the window that the runs support: the
AC gain over the corners and samples (16.16 to 17.50 dB) widened by the row's 1.5 dB, which is 14.7
to 19.0 dB. The window is set again from each new run of the system bench.
