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

RESULTS_TABLE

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
