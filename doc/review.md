# Review table

One row for each finding of the design reviews (R1 to R21). The state is what the latest runs show:
met, printed, pending (listed in signoff/pending), or coming with a later part of the work. Figures
come from the CI runs of 2026-12-24 (`signoff run signoff/mekra.toml` on a clean clone, five corners
and ten mismatch samples, lna_rf extracted and folded, the other blocks schematic), unless said
otherwise. doc/crossings.md holds the 19-corner runs of the same day.

| finding | what must hold | test or run | state |
|---|---|---|---|
| R1 follower sinks the mixer model's current at the test tone | transient gain at -30 dBm within 0.1 dB of the AC gain (ff_cold) | system bench, tran_vs_ac_db | met at ff_cold: -0.09 dB; -0.10 dB at tt, -0.24 dB at ff_hot_low, down to -0.31 dB across the mismatch samples |
| R2 one detector reads both taps in its square-law range | input step at least 1 mV, output step at most 0.5 V, every corner | system bench, input_step_mv and output_step_mv | met: input step 1.37 mV (ff_hot_low) to 4.37 mV (ff_cold), 2.60 mV at least across the samples; output step at most 143 mV; 1.24 mV and 245 mV at the least and most reading crossings (doc/crossings.md) |
| R3 the on tap changes the gain it measures | small change of RFIN to RFOUT gain with each tap on | ac bench, tapin_delta_db and tapout_delta_db | printed: input tap 0.00 dB, output tap -0.26 dB at tt (-0.20 to -0.28 dB over the corners, down to -0.33 dB across the samples); the self-test rows hold with it |
| R4 AC reference taken with the LNA off | reference in mission mode, same netlist and run | system bench, ac_core_ma | met: reference in mission mode inside the same transient, before the command; core current 0.837 mA at tt |
| R5 noise split against the input Q | NF at most 5.0 dB, largest contributors known | noise bench, nf_db and its contributor lines | met: 2.91 dB at tt, 3.67 dB at ff_hot_low; source 51%, Mp 17%, Mn 10%, Lg loss 7% at tt |
| R6 gain target against self-test and follower | 12 dB at every corner, at most 18 dB at ff_cold | ac bench at the five corners | met: 16.52 dB at tt, 15.24 dB at ff_hot_low, 16.88 dB at ff_cold, 17.58 dB at most over the crossings (ss_cold_high) |
| R7 start-up limited by charge from 10 uA | 2% settling within 1 us at ss_cold | startup bench at the five corners | met: 0.27 us at tt, 0.33 us at ss_cold and ss_hot |
| R8 bias-loop bench without the loop's load | phase margin at least 45 deg with every load | biasloop bench; tests/test_biasloop_copy.py checks the bench copy of the loop | met: 92 deg at tt, 82 deg at ff_cold; the copy test passes |
| R9 first step read an unsettled baseline | each read settled against the input step | system bench, base_drift_uv, in_drift_uv and out_drift_uv; figures.py drops the estimate when a read drifts more than 2% of the input step | met: baseline drift at most 0.7 uV; the largest read drift is 17.6 uV on the 3.26 mV input step at ss_cold (0.5%, about 0.02 dB of estimate) |
| R10 self-test row not judged off typical; CI time | selftest and selftest_mismatch as two rows; CI under 30 min | locked rows; CI time | met: two rows each; CI took 18.6 and 22.0 min in two runs on 8 cores (clean clones, empty HOME), and 23.8 min with the model, seqbench and seqflow benches and their faults (commit bbc7dcc), with a system run of about 9.5 min (pending: system_run_time, out of reach of the plan's 4 min) |
| R11 EA input range at VDD/2 on slow cold silicon | loop holds the replica at VDD/2 at ss_cold | biasloop and startup at ss_cold | met: 98.5 deg, start-up 0.33 us at ss_cold |
| R12 a run with the tone missing or too strong gives a number | the tester procedure rejects it with its reason and gives no gain | tester/procedure.py with tests/test_tester.py (known answer, tone missing, output step over 0.5 V, input step over 31.5 mV, steps below the baseline, gain under 0 dB, garbled, missing and repeated readings); seqbench runs the procedure on the model with no tone and with the tone 20 dB too strong | met: the procedure's tests pass; in the CI run, seqbench's nominal run passed with a 15.30 dB estimate (0.53 dB from the model's 15.83 dB pin-to-pin gain), the run with no tone failed for a missing tone, and the run 20 dB too strong failed for too strong a tone (its output step, 480 mV, stays under the 0.5 V ceiling; the 31.5 mV input-step ceiling catches it) |
| R13 input step under the 1 mV floor when hot | input step at least 1 mV at every corner and crossing, output step at most 0.5 V, self-test rows hold | system bench at the five corners, ten samples and the crossings ss_hot_bcs and ss_cold_high | met: lna_det cancels 5/6 of its square-law device's DC current with a matched branch and reads through a 200x mirror; steps as in R2; self-test error 0.46 to 0.62 dB over the corners, 0.53 to 0.84 dB across the samples, 0.81 dB at ss_cold_high |
| R14 test circuits' mission-mode current measured only where leakage is lowest | under 10 nA at every corner and crossing, every current counted | startup bench, testckt_na and its parts (det_na, tsw_na, shunt_na, drive_na, idet_line_na) at the five corners and 19 crossings | pending (testckt_drivers): lna_det, both tsw, the x shunt and the idet line draw at most 2.5 nA everywhere, after thick-oxide off devices in lna_det, tsw and the x shunt's NOR; the three kit buffers that drive det_en, sel_in and sel_out leak 14.4 nA at ff_hot_low and 17.7 nA at ff_hot_high, so the total is 16.0 and 20.2 nA there; the sequencer's own cells leak more (21 nA for one flip-flop at ff, 1.32 V, 85 C, scratch run) and no kit cell leaks less; the specification's no current needs the sequencer's supply switched off in mission mode, which is later work |
| R15 system run too long for CI once extracted | shorter transient, simulated length printed, CI under 30 min | system bench, sim_length_us; CI time | partly met: 3.49 us simulated (4.45 us before), reads held 7 TCK at 13.9 MHz after the detector's gate bias was cut to 12 kohm so TLINE settles within 1.2 uV in 440 ns at ss_cold; about 9.5 min a run at tt extracted; CI 18.6 to 23.8 min (pending: system_run_time, out of reach of the plan's 4 min after four recorded attempts) |
| R16 follower takes three times its power share | the datasheet states the split and its reason | startup bench, core_mw, follower_mw and bias_mw; doc/datasheet.md, Power | met: 1.00 / 0.59 / 0.11 mW (core / follower / bias) of 1.70 mW at tt, against the specification's 1.0 / 0.2 / 0.1 mW; the datasheet gives the follower's reason (the mixer model's peak current at the test tone) |
| R17 noise bench names a device inside lna_rf | noise rows run on the extracted lna_rf | noise bench: the rppd check reads the follower-bias rppd in lna_bias, and figures.py finds every poly resistor by name (fails on none or on zero noise); probes only lna_rf's ports and its labelled net out | met: the noise rows ran at every corner on the extracted lna_rf; 17 poly resistors found, 2.0% of the output noise at tt |
| R18 extracted core per finger too slow for the system bench | the project's own extraction, fingers folded, matching the schematic with Magic's capacitance kept; one extracted system run timed | layout/fold_fingers.py with tests/test_fold_fingers.py; `extracted` in signoff/lna_rf.toml and signoff/mekra.toml; system bench at tt | met: 168 fingers fold into 12 instances, the four devices and eight dummies (23 instances in all against Magic's 179), the 78 wiring capacitors kept, signoff's match passes; a system run at tt on it took 9 min 25 s. The folded netlist gives 2.3 dB more rf gain than the per-finger one, because the kit's model card sets the outer fringe as 2e-16/ng per device, so a netlist of single fingers counts it once per finger; the per-finger netlist still gives 13.7 dB at ss_hot (signoff sim of the rf bench) |
| R19 error-amplifier inputs swapped is a crash, not a catch | a planted slip that keeps the operating point and moves a figure | [[fault]] tests/faults/ea_divider_cap.patch, fails spec:bias_loop | met: Cp1's bottom plate on vdd instead of gp leaves the operating point as it is and drops the margin to 39 deg at ff_cold (51 deg at tt); signoff's faults check catches it. Cc moved to rep_out was tried first and kept 83 deg or more |
| R20 a model fault inside the fitted blocks cannot move the model's agreement | a model fault that joins blocks, shown first by the ac bench | ac bench on a patched copy; [[fault]] tests/faults/x_shunt_on_rfout.patch, fails spec:model_gain | met: the x shunt's drain on RFOUT instead of x (in spice/mekra.sp, which the fit does not simulate) moves gain_2g45 from 16.73 to 14.61 dB and the pin-to-pin gain from 15.84 to 13.69 dB at tt (ac bench), and the model's error to 1.46 to 2.44 dB over the five corners (model bench on a patched copy); the plan's tap-polarity example moved the gain only 0.28 to 0.30 dB and was not planted |
| R21 fastest, hottest, highest-supply crossing missing | ff, 1.32 V, 85 C run, every test-circuit current counted, low-leakage gating | startup bench at ff_hot_high (doc/crossings.md) | run: 20.2 nA in all, of which the kit buffers 17.7 nA and lna_det 1.14 nA (the old detector's rail switch and idet line drew 133 nA there); the detector's rail switch is a thick-oxide PMOS; the buffers stay open under R14 |
