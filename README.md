# Mekra

Mekra is a 2.45 GHz low-noise amplifier hard macro on IHP SG13G2 for the body-area-network receiver of
a wearable sensor chip. The core is a current-reused CMOS inverter: a stacked sg13_lv NMOS and PMOS share
one 0.84 mA bias current, each with its own degeneration inductor and added gate-source capacitor, sized by
power-constrained simultaneous noise and input matching. A source follower drives the mixer input. A
self-test mode lets a production tester check the gain from DC readings alone: a square-law detector reads
the RF pin and the RF output in turn through two T switches, and the gain estimate is the square root of
the ratio of the two baseline-subtracted readings. A cancel copied from the detector's own bias current
takes seven eighths of its DC current, so the read mirror (gain 100, both sides cascoded) sees an eighth
and the smallest input step stays above 1 mV; nothing is sampled or held, so no reading drifts. The
tester averages 64 sequences of readings, because the detector's flicker noise does not average away
within one reading. The core and its follower (lna_rf) are drawn by a Magic script and simulated from their extraction.

## Block diagram

```
 RFIN ── Lg ──► g ┌────────── lna_core ──────────┐ out ┌─ lna_follower ─┐  RFOUT ──► mixer
 50 ohm           │ Ccn ─► Mn (Can, Rbn ◄ vbn)   ├────►│ Cin ─► Mf      ├──► Cout ─┬─ 150 fF || 2 kohm
   │              │ Ccp ─► Mp (Cap, Rbp ◄ vbp)   │     │ sink Ms ◄ vbs  │          │
   │              │ RL (rppd, AC-coupled)        │     └────────────────┘          │
   │              └── sn ─ Lsn ─ VSS   sp ─ Lsp ─ VDD                             │
   Ct                                                                             Ct
   └── tsw_in ──► x ◄── tsw_out ───────────────────────────────────────────────────┘
                  │  (shunted to VSS unless a tap is on)
             lna_det: Cdet ─► square-law MOS ─► 7/8 DC cancel ─► 100x cascoded mirror ─► rppd load ─► rppd filter ─► TLINE

 lna_bias: IREF ─► NMOS diode ─► vbn;  bias_ea ─► vbp: holds the core's output (os, through Rso) at VDD/2,
           fast through the replica inverter (1/16 of the core, capacitively coupled)
           vbn, vbp ─► core gates through Rbn, Rbp; vbf, vbs ─► follower; idet ─► lna_det (test mode only)
 mekra_seq: TCK TSEL TDI ─► command ─► det_en, sel_in, sel_out ─► kit buffers ─► taps and detector
```

## Results

Every figure below comes from the CI run of 2026-12-25 at commit 1eebd28 on a clean clone (`signoff run
signoff/lna_rf.toml` and `signoff run signoff/mekra.toml`, both SIGNOFF PASS, 23.1 minutes on 8 cores
shared with `make crossings`; 17.5 and 17.8 minutes alone at commits 7b00bc6 and d8e15b5).
lna_rf, the core with its follower, is simulated from its extracted layout with each device's fingers
folded back into one instance and its drawn gate resistance in series with its gate; the bias, the
detector and the taps are schematic (xschem leaves with estimated wire loads), and the kit buffers come
from the kit's netlists. The typical column is the tt corner; the worst column is the worst of tt,
ss_hot, ss_cold, ff_cold and ff_hot_low (the four locked corners for rf.gain_db), or of the 10
fixed-seed mismatch samples at tt where the row has samples.

| row (bench figure) | typical | worst (where) | bound | lna_rf | state |
|---|---|---|---|---|---|
| gain into the mixer model, 2.4 to 2.5 GHz (ac.gain_db) | 16.95 dB | 16.11 dB (ff_hot_low) | at least 12 dB | extracted | met |
| gain, mismatch (ac.gain_db) | | 16.63 dB (sample 3) | at least 12 dB | extracted | met |
| noise figure at 2.45 GHz (noise.nf_db) | 2.88 dB | 3.52 dB (ss_hot) | at most 5.0 dB | extracted | met |
| noise figure at typical, stretch (noise.nf_db) | 2.88 dB | | at most 4.0 dB | extracted | met |
| S11, 2.4 to 2.5 GHz (sparam.s11_db) | -26.7 dB | -16.3 dB (ff_hot_low) | at most -7 dB | extracted | met |
| Rollett K, 0.1 to 10 GHz (sparam.k_min) | 15.7 | 14.8 (ff_cold) | above 1 | extracted | met |
| core current settling to 2%, EN 200 ns after VDD (startup.settle_us) | 0.57 us | 0.90 us (ss_cold) | at most 1.0 us | extracted | met |
| mission-mode power (startup.power_mw) | 1.82 mW | | at most 2.6 mW at tt | extracted | met |
| self-test error (system.selftest_error_db) | 0.41 dB | 0.44 dB (ss_cold) | at most 1.5 dB | extracted | met |
| self-test error, mismatch (system.selftest_error_db) | | 0.44 dB (sample 2) | at most 1.5 dB | extracted | met |
| self-test error plus three sigma of its read noise, the project's row (system.selftest_noise_error_db) | 0.68 dB | 0.86 dB (ff_hot_low); 0.73 dB (sample 2) | at most 1.5 dB | extracted | met |
| good parts that the tester procedure refuses, the project's row (system.selftest_refused) | 0 | 0 at every corner and sample | 0 | extracted | met |
| whole-circuit transient gain at -30 dBm (system.gain_db) | 17.08 dB | 16.20 dB (ff_hot_low) | at least 12 dB | extracted | met (function_typical, function_corners) |
| bias loop phase margin (biasloop.pm_deg) | 83.7 deg | 68.5 deg (ff_cold) | at least 45 deg | extracted | met |
| lna_rf gain, lna_rf alone with its inductors and the schematic bias (rf.gain_db) | 17.04 dB | 16.31 dB (ss_hot) | at least 12 dB | extracted | met (DRC 0, LVS match) |
| model gain agreement at 2.45 GHz (model.gain_error_db) | 0.005 dB | 0.012 dB (ff_hot_low) | at most 0.5 dB | extracted (fit and reference) | met |
| IIP3 from the model, stretch (model.iip3_dbm) | -10.0 dBm | -11.1 dBm (ss_cold) | at least -12 dBm | extracted (fit) | met |
| sequencer bench failures (seqbench.failures) | 0 | | 0 | model, typical parameters | met |
| sequencer outputs unknown after reset (seqbench.unknown_outputs) | 0 | | 0 | | met |
| sequencer worst slack, slow and fast, 5% derate (seqflow.worst_slack_ns) | | 0.096 ns (fast, hold) | at least 0 | | met |
| sequencer routing and DRC violations (seqflow.violations) | 0 | | 0 | | met |

lna_rf is 8388 um2 with 215 fF of extracted wiring capacitance (signoff run of signoff/lna_rf.toml);
its plot is doc/lna_rf_layout.png. The input match's S11 dip sits at 2.47 GHz at tt. The self-test
reads at tt are 2.79 mV of input step and 133.8 mV of output step above a 284 mV baseline; the
smallest input step of the five corners is 1.46 mV (ff_hot_low). The estimate reads 0.40 to 0.44 dB
under the mission-mode small-signal gain RFIN to RFOUT of the same run at every corner. The short
benches' rows also hold at the 19 corners and crossings of doc/crossings.md, and the self-test rows at
three crossings where the detector reads least and most. The statistics run (doc/montecarlo.md, seed
2027: 50 draws of the short benches, 40 of the system bench) gives the signed self-test error's
mean, sigma and worst draw, the core current's sigma and the detector baseline's spread. Under the
kit's RF transistor model, run outside CI as a bound on the earlier circuit (`make rfbound` at commit
e1bde6e, doc/rf_bound.md), the gain stayed at 13.7 dB or more and the noise figure at 4.5 dB or less
at the five corners. The sequencer (mekra_seq) is 113 cells, 22 of them flip-flops, on a 95 by 96 um
die routed by the kit's stock OpenROAD flow, filled to the kit's density rules and clean in the kit's
full DRC deck. doc/datasheet.md collects the figures, curves and power split; doc/tester.md gives the
production tester's procedure. signoff/pending lists what is still open: the test circuits' leakage
at fast, hot corners (the kit buffers and the sequencer's cells), the length of a system run against
the plan's 4 minutes, the follower's power against its share, the core's and the follower's current
sigma against 6 %, and the system bench's pin figure of the read chain's headroom.

## Model

model/mekra_lna.sv is a timed real-number SystemVerilog model of the LNA (a1, a2, a3 polynomial,
group delay, input-referred noise from a fixed-seed source, enable settling, supply current), its
two taps and the detector (attenuation, DC transfer over its whole range, TLINE's time constant).
The model bench fits it at each corner from block runs of the transistors (lna_rf with its
inductors and bias, the taps, the detector) and compares its gain with a whole-circuit AC run that
the fit does not use. model/README.md gives its equations and parameters. Long records run on the
model outside CI: `make linearity` (compression and IM3 to P1dB) and `make ceiling` (the detector's
reads with the tone 20 dB too strong, against the circuit).

## Ports

| port | kind | level and load |
|---|---|---|
| RFIN | RF in | 50 ohm source; DC-blocked inside after Lg |
| RFOUT | RF out | mixer model, 150 fF in parallel with 2 kohm to VSS; DC 0 V behind the on-chip Cout |
| VDD, VSS | supply | 1.08 / 1.20 / 1.32 V |
| VDD_BIAS, VDD_TEST | supply | the bias's and the test circuits' supply nets, tied to VDD at the macro's VDD pin; brought out in the hand-written netlist (spice/mekra.sp) so that the startup bench reads each share at a supply terminal |
| EN | CMOS in | high: LNA on; low: all bias lines off and the sequencer in reset. EN must stay low until VDD is valid, for at least 20 ns, and must not be tied high, because the sequencer has no power-on reset |
| IREF | analog in | 10 uA sourced into the pin by the bench (a source with 10 Mohm in parallel), sunk by an NMOS diode |
| TLINE | analog out | detector output to the tester's DC meter (1 Mohm in parallel with 10 pF); at VSS in mission mode |
| TCK, TSEL, TDI, TDO | CMOS | serial test port; 13.9 MHz in the system bench, 14 MHz at most |

## Self-test

The tester applies -30 dBm at 2.45 GHz, waits at least 1 us and 3 TCK after EN rises, and shifts
3-bit commands into mekra_seq, MSB first on TCK rising while TSEL is high; a command is taken when TSEL
falls after exactly three bits. A frame of another length or an unknown code is ignored and leaves the
step as it was; NEXT before TDO is high is refused. EN low clears every output at once; the first
two TCK edges after EN rises release the reset, so the first bit counts on the fourth edge.

| command | code | action |
|---|---|---|
| START | 101 | warm-up: det_en high, x shunted; from any step, the warm-up starts again |
| NEXT | 110 | to the next step (baseline, input, output, then idle), taken only once TDO is high |
| STOP | 011 | back to idle, from any step |

TDO rises once a step has dwelt its count (8 TCK for the warm-up, 6 TCK for each read). At 14 MHz the
6 TCK are 430 ns; in the CI run no reading moved by more than 7 uV over the last 60 ns of its step
(the output reading at ss_cold). Each step is then held until the next command. The tester waits
1 us after each command is taken, reads TLINE as its mean over 100 us, and after the output reading
shifts START for the next sequence; it reads 64 sequences, about 20 ms at a 10 MHz TCK. TLINE carries
about 0.3 mV/sqrt(Hz) of flicker noise at 1 Hz from the detector, which a longer reading does not
average away; over the 64 sequences the self-test error plus three sigma of its read noise is 0.63
to 0.86 dB at the five corners and 0.62 to 0.73 dB over the ten samples, an estimate from .noise
of TLINE in the read states (system bench in the CI run; doc/tester.md, Read noise). The gain estimate is 20 log10 sqrt((Vout - Vbase) / (Vin - Vbase)) from the means of each
step's readings, with no constant. tester/procedure.py computes it and fails, with its reason and
no gain number, a run whose VDD reading lies outside 1.08 to 1.32 V,
whose baseline is under 40 mV (no read current), whose input step is under 1 mV (tone missing),
whose output step is over 0.5 V or input step over 31.5 mV (tone too strong), whose readings fall
below the baseline or give under 0 dB, or whose output reading lies over VDD - 0.42 V, where the read
chain compresses (no read headroom). The floor and the level keep the read chain's own error in the
estimate within +1.0 and -0.3 dB at every corner and crossing (make readchain), which the 1.5 dB
row leaves after the systematic error and the read noise; the system bench holds at zero the parts
that meet the self-test row but get no estimate, at every corner and over CI's samples. A readings file without 64 readings of each step is an
error. doc/tester.md gives the whole procedure.

## Tools

The project needs ngspice (45), xschem, Magic, Icarus Verilog, OpenROAD-flow-scripts (in FLOW_HOME,
with OpenROAD, OpenSTA and Yosys) and KLayout for the sequencer's flow and DRC, Python 3 with pytest,
NumPy, matplotlib and KLayout's Python module (klayout), GNU make, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command
installed on the machine. `signoff run` judges every locked row of the specification at every corner;
its last line is the verdict, and only SIGNOFF PASS is signed off. Rows not yet met, and parts not yet
built, are listed in signoff/pending.

## Commands

The main job, the whole-circuit system bench at typical (enable, self-test sequence, tone gain and the
self-test estimate against the AC gain, then .noise of TLINE in the read states and the estimate's
read noise on the tester's schedule), printing its figures:

    make system

The layout of lna_rf (build/layout/lna_rf.gds), its extraction with the fingers folded back into one
device each and each device's drawn gate resistance (build/extracted/lna_rf_folded.spice), and the plot
in doc/lna_rf_layout.png:

    make layout extract layout_plot

The ac, noise and sparam benches at the five CI corners on that extraction and again under the kit's
RF transistor model (rfmode=1 on every MOS of lna_rf, a bound outside CI), written to doc/rf_bound.md:

    make rfbound

The short benches at the 19 corners and crossings of the specification's ranges, and the system bench
at the two crossings where the detector reads least and most, written to doc/crossings.md (about
16 minutes, outside CI):

    make crossings

The statistics run, outside CI: mismatch draws at tt with seed 2027, which CI does not use, through
`signoff sim` on montecarlo/mekra.toml (signoff/mekra.toml with rows that carry samples): 50 draws of
the ac, noise, sparam and startup benches, then 40 of the system bench, lna_rf extracted and the rest
schematic. montecarlo/report.py writes doc/montecarlo.md from the two run folders under
build/montecarlo: each row's mean, sigma, least and greatest, the spread of the core and follower
currents, mission power, the detector's baseline and the signed self-test error, the least
read-chain headroom, and every draw that gave no figure with its reason. MONTECARLO_JOBS sets the
cores (2 by default); doc/montecarlo.md gives each part's time. The target fails, once the document
is written, when a bench cannot run or a row's figure is printed by no draw. The counts and the seed
are variables, for a shorter trial:

    make montecarlo
    make montecarlo MONTECARLO_SHORT_DRAWS=5 MONTECARLO_SYSTEM_DRAWS=2 MONTECARLO_DOC=build/trial.md

The detector alone at the 19 corners and crossings, from an ideal idet: the self-test's steps and the
level where the output step compresses by 0.1 dB, probed by a current drawn from the read diode's
node (readchain/chain.sp; about 2 minutes, outside CI):

    make readchain

The model's parameters at tt (model/params_tt.txt, committed) and its long records on the model:

    make model_params
    make linearity ceiling

The sequencer's bench around the model with its reset test, and its OpenROAD flow (build/flow):

    make seqbench
    make flow

The datasheet's results table and plots (doc/datasheet.md, doc/plots/) from a signoff run's folder:

    make datasheet RUN=build/signoff/mekra RUN_NAME="the run's date and commit"

The tests, as CI runs them (netlists, sequencer bench, own measurement tests, layout and extraction,
the pending list, then `signoff run` on signoff/lna_rf.toml and on signoff/mekra.toml):

    make check
