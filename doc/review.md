# Review table

One row for each finding of the plan's design review (R1 to R12). The state is what the latest
runs show: met, pending (listed in signoff/pending), or coming with a later part of the work.
Figures name the run that made them; all are from the schematic unless said otherwise.

| finding | what must hold | test or run | state |
|---|---|---|---|
| R1 follower sinks the mixer model's current at the test tone | transient gain at -30 dBm within 0.1 dB of the AC gain (ff_cold) | system bench, tran_vs_ac_db | R1_STATE |
| R2 one detector reads both taps in its square-law range | input step at least 1 mV, output step at most 0.5 V, every corner | system bench, input_step_mv and output_step_mv | R2_STATE |
| R3 the on tap changes the gain it measures | small change of RFIN to RFOUT gain with each tap on | ac bench, tapin_delta_db and tapout_delta_db | R3_STATE |
| R4 AC reference taken with the LNA off | reference in mission mode, same netlist and run | system bench, ac_core_ma | R4_STATE |
| R5 noise split against the input Q | NF at most 5.0 dB, largest contributors known | noise bench, nf_db and its contributor lines | R5_STATE |
| R6 gain target against self-test and follower | 12 dB at every corner, at most 18 dB at ff_cold | ac bench at the four corners (signoff run) | R6_STATE |
| R7 start-up limited by charge from 10 uA | 2% settling within 1 us at ss_cold | startup bench at the four corners (signoff run) | R7_STATE |
| R8 bias-loop bench without the loop's load | phase margin at least 45 deg with every load | biasloop bench; tests/test_biasloop_copy.py checks the bench copy of the loop | R8_STATE |
| R9 first step read an unsettled baseline | baseline drift over the step's last tenth small against the input step | system bench, base_drift_mv | R9_STATE |
| R10 self-test row not judged off typical; CI time | selftest and selftest_mismatch as two rows; CI under 30 min | locked rows; CI time of the landing run | R10_STATE |
| R11 EA input range at VDD/2 on slow cold silicon | loop holds the replica at VDD/2 at ss_cold | biasloop and startup at ss_cold (signoff run) | R11_STATE |
| R12 a run with the tone missing or too strong gives a number | the tester procedure rejects it | tester procedure's own tests | coming with the tester procedure (pending: tester_procedure) |
