# Review table

One row for each finding of the plan's design review (R1 to R12). The state is what the latest
runs show: met, pending (listed in signoff/pending), or coming with a later part of the work.
Figures come from the signoff run of 2026-12-23 (`signoff run signoff/mekra.toml`), on the
schematic, unless said otherwise.

| finding | what must hold | test or run | state |
|---|---|---|---|
| R1 follower sinks the mixer model's current at the test tone | transient gain at -30 dBm within 0.1 dB of the AC gain (ff_cold) | system bench, tran_vs_ac_db | met: -0.07 dB at every corner, -0.067 dB at ff_cold (signoff run, schematic) |
| R2 one detector reads both taps in its square-law range | input step at least 1 mV, output step at most 0.5 V, every corner | system bench, input_step_mv and output_step_mv | pending (input_step_floor): input step 1.15 mV at tt, 1.07 at ss_cold, 1.85 at ff_cold, 0.48 at ss_hot; output step at most 48 mV |
| R3 the on tap changes the gain it measures | small change of RFIN to RFOUT gain with each tap on | ac bench, tapin_delta_db and tapout_delta_db | printed: input tap 0.00 dB, output tap -0.27 dB at tt (-0.21 to -0.27 dB over the corners); the self-test error rows hold with it |
| R4 AC reference taken with the LNA off | reference in mission mode, same netlist and run | system bench, ac_core_ma | met: reference in mission mode inside the same transient, before the command; core current 0.837 mA at tt |
| R5 noise split against the input Q | NF at most 5.0 dB, largest contributors known | noise bench, nf_db and its contributor lines | met: 3.01 dB at tt, 3.54 dB at ss_hot; source 50%, Mp 16%, Mn 10%, Lg loss 7% at tt |
| R6 gain target against self-test and follower | 12 dB at every corner, at most 18 dB at ff_cold | ac bench at the four corners (signoff run) | met: 15.56 dB at tt, 15.03 dB at ss_hot, 16.08 dB at most (ff_cold) |
| R7 start-up limited by charge from 10 uA | 2% settling within 1 us at ss_cold | startup bench at the four corners (signoff run) | met: 0.27 us at tt, 0.33 us at ss_cold and ss_hot |
| R8 bias-loop bench without the loop's load | phase margin at least 45 deg with every load | biasloop bench; tests/test_biasloop_copy.py checks the bench copy of the loop | met: 92 deg at tt, 82 deg at ff_cold; the copy test passes |
| R9 first step read an unsettled baseline | baseline drift over the step's last tenth small against the input step | system bench, base_drift_uv | met within the simulator's resolution: the drift prints 0 at every corner, but the transient resolves TLINE only to its tolerance (reltol 1e-4 of the 0.6 to 1.0 V baseline, 60 to 100 uV), so the run shows no more than that; the figure is now printed in microvolts (base_drift_uv) |
| R10 self-test row not judged off typical; CI time | selftest and selftest_mismatch as two rows; CI under 30 min | locked rows; CI time of the landing run | met: two rows each; signoff run 15.3 min on 8 cores; a system run takes about 8.5 min, over the plan's 4 min (pending: system_run_time) |
| R11 EA input range at VDD/2 on slow cold silicon | loop holds the replica at VDD/2 at ss_cold | biasloop and startup at ss_cold (signoff run) | met: the loop holds the replica at VDD/2 at ss_cold (98.6 deg, start-up 0.33 us) |
| R12 a run with the tone missing or too strong gives a number | the tester procedure rejects it | tester procedure's own tests | coming with the tester procedure (pending: tester_procedure) |
