# Mekra

Mekra is a 2.45 GHz low-noise amplifier hard macro on IHP SG13G2 for the body-area-network receiver of
a wearable sensor chip. The core is a current-reused CMOS inverter: a stacked sg13_lv NMOS and PMOS share
one 0.83 mA bias current, each with its own degeneration inductor and added gate-source capacitor, sized by
power-constrained simultaneous noise and input matching. A source follower drives the mixer input. A
self-test mode lets a production tester check the gain from DC readings alone: a square-law detector reads
the RF pin and the RF output in turn through two T switches, and the gain estimate is the square root of
the ratio of the two baseline-subtracted readings.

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
             lna_det: Cdet ─► square-law MOS ─► current mirror ─► rppd load ─► rppd filter ─► TLINE

 lna_bias: IREF ─► NMOS diode ─► replica inverter (1/16 of the core) ◄── bias_ea holds its output at VDD/2
           vbn, vbp ─► core gates through Rbn, Rbp; vbf, vbs ─► follower; idet ─► lna_det (test mode only)
 mekra_seq: TCK TSEL TDI ─► command ─► det_en, sel_in, sel_out ─► kit buffers ─► taps and detector
```

## Results

Every figure below comes from one `signoff run signoff/mekra.toml` on 2026-12-23 (the run that CI
repeats), on the schematic: leaf cells netlisted from xschem with estimated wire loads, no layout
extracted yet. The typical column is the tt corner; the worst column is the worst of tt, ss_hot,
ss_cold and ff_cold, or of the 10 fixed-seed mismatch samples at tt where the row has samples.

| row (bench figure) | typical | worst (where) | bound | state |
|---|---|---|---|---|
| gain into the mixer model, 2.4 to 2.5 GHz (ac.gain_db) | 15.56 dB | 15.03 dB (ss_hot) | at least 12 dB | met |
| gain, mismatch (ac.gain_db) | | 15.15 dB (sample 5) | at least 12 dB | met |
| noise figure at 2.45 GHz (noise.nf_db) | 3.01 dB | 3.54 dB (ss_hot) | at most 5.0 dB | met |
| noise figure at typical, stretch (noise.nf_db) | 3.01 dB | | at most 4.0 dB | met |
| S11, 2.4 to 2.5 GHz (sparam.s11_db) | -16.0 dB | -13.7 dB (ff_cold) | at most -7 dB | met |
| Rollett K, 0.1 to 10 GHz (sparam.k_min) | 17.4 | 15.6 (ss_cold) | above 1 | met |
| core current settling to 2% (startup.settle_us) | 0.27 us | 0.33 us (ss_hot) | at most 1.0 us | met |
| mission-mode power (startup.power_mw) | 1.70 mW | | at most 2.6 mW at tt | met |
| self-test error (system.selftest_error_db) | 0.41 dB | 0.56 dB (ff_cold) | at most 1.5 dB | met |
| self-test error, mismatch (system.selftest_error_db) | | 0.64 dB (sample 10) | at most 1.5 dB | met |
| whole-circuit transient gain at -30 dBm (system.gain_db) | 15.70 dB | 15.15 dB (ss_hot) | at least 12 dB | met (function_typical, function_corners) |
| bias loop phase margin (biasloop.pm_deg) | 92.4 deg | 82.2 deg (ff_cold) | at least 45 deg | met |
| model gain agreement (model.gain_error_db) | | | at most 0.5 dB | pending: the model is not built |
| IIP3 from the model, stretch (model.iip3_dbm) | | | at least -12 dBm | not measured: the model is not built |
| sequencer bench and reset test (seqbench) | | | 0 failures, 0 unknown outputs | pending: not built |
| sequencer slack and routing (seqflow) | | | no negative slack, 0 violations | pending: not built |

The self-test reads at tt are 1.15 mV of input step and 31.3 mV of output step above a 794 mV
baseline. The estimate is compared with the mission-mode small-signal gain RFIN to RFOUT of the same
run (14.76 dB at tt), which agrees with the ac bench's .ac gain at the same corner within 0.02 dB.
signoff/pending lists what is still open, the plan targets missed among it.

## Ports

| port | kind | level and load |
|---|---|---|
| RFIN | RF in | 50 ohm source; DC-blocked inside after Lg |
| RFOUT | RF out | mixer model, 150 fF in parallel with 2 kohm to VSS; DC 0 V behind the on-chip Cout |
| VDD, VSS | supply | 1.08 / 1.20 / 1.32 V |
| EN | CMOS in | high: LNA on; low: all bias lines off and the sequencer in reset. EN must stay low until VDD is valid, for at least 20 ns, and must not be tied high, because the sequencer has no power-on reset |
| IREF | analog in | 10 uA sourced into the pin by the bench (a source with 10 Mohm in parallel), sunk by an NMOS diode |
| TLINE | analog out | detector output to the tester's DC meter (1 Mohm in parallel with 10 pF); at VSS in mission mode |
| TCK, TSEL, TDI, TDO | CMOS | serial test port; 10 MHz in the benches, 14 MHz at most |

## Self-test

The tester applies -30 dBm at 2.45 GHz, waits at least 1 us and 3 TCK after EN rises, and shifts
3-bit commands into mekra_seq, MSB first on TCK rising while TSEL is high; a command is taken when TSEL
falls after exactly three bits.

| command | code | action |
|---|---|---|
| START | 101 | warm-up: det_en high, x shunted |
| NEXT | 110 | to the next step (baseline, input, output, then idle), taken only once TDO is high |
| STOP | 011 | back to idle |

TDO rises once a step has dwelt its count (8 TCK for the warm-up, 6 TCK for each read, at least
12 TLINE time constants at the slow corners). Each step is then held until the next command, so the
tester's DC meter can integrate for as long as it needs. The gain estimate is
20 log10 sqrt((Vout - Vbase) / (Vin - Vbase)), with no constant.

## Tools

The project needs ngspice (45), xschem, Icarus Verilog, Python 3 with pytest, GNU make, the IHP SG13G2
kit under PDK_ROOT, and `signoff`, the sign-off command installed on the machine. `signoff run` judges
every locked row of the specification at every corner; its last line is the verdict, and only
SIGNOFF PASS is signed off. Rows not yet met, and parts not yet built, are listed in signoff/pending.

## Commands

The main job, the whole-circuit system bench at typical (enable, self-test sequence, tone gain and the
self-test estimate against the AC gain), printing its figures:

    make system

The tests, as CI runs them (netlists, sequencer bench, own measurement tests, the pending list, then
`signoff run` on signoff/mekra.toml):

    make check
