# Design failures

Each entry is a failure met while designing, with its cause and the fix. Runs are schematic scratch
runs at tt unless said otherwise.

## RF path

- **Wide core devices lowered the gain.** A 48/120 um and a 96/240 um NMOS/PMOS pair raised gm/Id
  but loaded the high-impedance core output with drain and Miller capacitance. Shrinking the pair to
  32/80 um gained about 1.3 dB.
- **An input Q of 0.8 cost noise and gain.** An oversized Ca (0.39 pF) set the input Q to 0.8 and
  gave an NF of 4.1 dB. Cutting Ca to about 0.2 pF and Ls from 5.8 to 3.4 nH brought Q to 1.0, the
  NF to 3.4 dB, and the gain up by 1.6 dB.
- **A bench servo had the wrong sign.** The follower-current servo of a scratch bias stand-in was
  positive feedback and settled at 22 uA, which read as a 5 dB gain loss at ss_cold. It was a bench
  error, not a circuit one, and the sign was flipped.
- **ngspice found the wrong included file.** A relative `.include` inside spice/mekra.sp picked up a
  file of the same name from a folder included earlier in a scratch deck, so a stand-in silently
  replaced the block under test. Scratch files now get names of their own.

## Bias

- **The EA output could not reach vbp.** A PMOS pair with inputs divided toward VSS capped its
  output about 0.1 V below its source node, under the 0.65 V that vbp needs, and the loop settled
  with rep_out at 1.07 V. The pair is now NMOS, with its inputs halved toward VDD, so the output sits
  near the PMOS load's diode level.
- **The EA gain was near one.** A 1 um / 1 um pair with weak loads put one device in triode and left
  a 70 mV loop error. A 1 um / 2 um pair with 4 um / 1 um loads, and headroom split again between
  tail and output, fixed it.
- **Start-up took 1.85 us at ss_cold.** An NMOS pass switch between the IREF diode and vbn had only
  about 0.48 V of gate drive at 1.08 V, so vbn crept up. The reference path now has no switch: the
  diode sits on vbn behind a 2 kohm rppd from the pin, and a pull-down holds vbn at VSS when EN is
  low. ss_cold now settles in 0.33 us (scratch run of the startup deck).

## Self-test

- **The simulator shifted the detector read.** At ngspice's default reltol of 1e-3, the TLINE
  averages moved by up to 0.4 mV whenever a tone was present, which looked like a detector offset of
  the size of the input step. The Newton tolerance on a node near 0.75 V was the cause. The system
  bench runs at reltol 1e-4, where the steps follow the square law within 1% (scratch runs).
- **A mirror width was read in metres.** A scratch netlist wrote `w={mo}u`, which ngspice took as
  metres, so a huge mirror device drew the detector current through its gate and no step reached
  TLINE. The schematic now carries literal widths.
- **The detector was first sized in moderate inversion.** A W/L of 20 at 6.7 uA gave only 0.57 mV of
  input step for a 10 mV tone at the pin. W/L 40 at about 2 uA with a 160x read mirror gives about
  0.9 mV (scratch, tt), still short of the 1 mV floor of the plan. A reference branch that cancels
  the detector's DC current would let the mirror gain rise without running TLINE out of headroom;
  it is not built yet.
- **The first system bench ran past ten minutes.** The tone was on from the command onwards, and a
  -30 dBm tone at 2.45 GHz holds the step near 10 ps at reltol 1e-4. The tone now starts 100 ns
  before the baseline step, and the gain window sits in that step.
- **The input read fell below the baseline at ss_cold.** In the first whole-circuit run at every
  corner (signoff run, schematic), the input step at ss_cold was -8.2 mV. Turning a tap on injects
  charge that lifted x by 42 mV, and the 180 kohm rhigh that holds x at 0 V drained it with a time
  constant of about 150 ns at the cold, slow corner, so x was still 0.8 mV high at the read. The
  detector turns that into millivolts at TLINE. The hold resistor is now about 20 kohm, which drains
  the charge within 20 ns and, against the 300 fF at x, does not load the tone. With the tone off,
  the step at ss_cold fell from -9.2 mV to -0.07 mV (scratch rerun of the ss_cold system deck).

## Layout of lna_rf

- **The first drawing lost 4.3 dB of gain.** Extracted at tt, the first lna_rf gave 13.1 dB against
  17.4 dB on the schematic (12.5 dB at ss_hot). Wiring capacitance on out, on both gates and on fg
  did it: source and drain Metal2 ran side by side on every finger, the gate straps ran under the
  drain stubs, the out bus was wide Metal2 and Metal3, and supply bars ran under Cin. Source and
  drain vias now sit at opposite ends of the strips, the poly contacts only on the feed side, out
  is a 1 um Metal3 bus, and no supply runs under Cin (16.6 dB folded at tt, `signoff sim
  signoff/lna_rf.toml rf --corner tt`). The redrawn core contacts its gates at both ends again, with
  the far-side strap narrow where the drain stubs cross it; the follower keeps one contacted end.
- **Dummies that LVS counted as devices.** Dummy gates tied to vss or vdd while their diffusion sat
  on sn or sp made live transistors from the source net to the rail. Each dummy's gate now goes to
  its own outer strip, so every terminal is on one net and LVS drops it.
- **Mf's dummies sat between vdd and fs.** The outer strips were on vdd but the first active strip
  on fs. The strips now alternate with vdd on the odd ones and fs on the inner even ones.
- **The MOS generator moves the device off the origin.** With poly contacts on one side only, the
  kit's generator shifts the device 0.095 um, which left Metal1 notches. Each MOS is now placed by
  its diffusion centre.
- **The via generators refused every via.** They read the box in internal units, so under `units
  microns` every call failed. The script switches units around each call.
- **The layout fault broke the build instead of LVS.** With `make layout extract` as its build,
  the planted via fault stopped inside the extraction's own match, which counts as no catch. The
  fault's build now only redraws the GDS, and lvs judges it.

- **A Metal1 notch at the vdd tap.** In the redrawn core (16 x 1.78 um Mn, 32 x 2.5 um Mp) the
  vdd tap on the right side of the Mp well ring stopped 0.07 um above the ring's bottom side, a
  notch under M1.b. The tap now covers the ring's corner.

- **Follower gates contacted at both ends cost 0.26 dB.** Drawn like the core, with both ends of
  each Mf and Ms finger contacted and the straps joined round the device, fg carried 25.0 fF of
  wiring against 18.9 fF, and the out node, which sees fg through Cin, lost 0.26 dB of lna_rf gain
  (16.49 against 16.75 dB, `signoff sim signoff/lna_rf.toml rf --corner tt`, extracted). The
  follower's gate resistance is under 1 ohm either way, so its gates keep one contacted end.

## Whole-circuit bench and faults

- **A looser step control moved the readings.** `xtrtol=7` cut a system run from 645 to 370 s but
  moved the output step by 3% and the self-test error by 0.07 dB, because the detector's DC output
  follows the waveform's accuracy. trtol stays at 1.
- **A tone started late shifted the baseline.** A test tone switched on 40 ns before the baseline
  read moved the baseline 5 to 6 uV through the bias lines (0.03 dB of estimate), and took about
  450 ns to settle. The tone now comes on with the baseline step.
- **The old reads at ss_cold were not settled.** The 700 ns step read the ss_cold input step 6.6%
  low, so the self-test error printed 0.15 dB where it was about 0.43 dB. The bench now prints and
  checks each read's drift, and the estimate is dropped when a read drifts more than 2% of the
  input step.
- **Moving Cc to the replica output did not hurt the loop.** The error amplifier stays single-pole
  with Cc on rep_out, so the margin stayed above 83 deg at every corner, and the slip was no use as
  a fault. The planted slip is Cp1's bottom plate on vdd instead of gp, which takes the margin to
  39 deg at ff_cold.

## Detector and test circuits, second pass

- **The detector's bias followed M7's drain voltage.** M7's drain sat 0.3 to 0.6 V above its bias
  diode's, and in weak inversion at L 0.5 um that gave 1.4 to 2.5 times the diode's current,
  depending on the corner. A stacked cascode (M11 over M6, M12 on M7) now holds both drains at the
  same voltage.
- **A wide-swing cascode did not fit.** A separately biased cascode had no room above a
  weak-inversion diode whose gate sits at 0.15 to 0.37 V, and went into triode at the hot corners.
  The stacked diode cascode replaced it.
- **A source-follower bias for the cancel branch did not track.** The follower's VGS did not follow
  the read diode's VSG, so the share left after cancellation ranged from 0.07 to 0.47 over the
  corners. The cancel current now comes from the idet mirror (M10), which leaves 0.13 to 0.21.
- **idet did not follow IREF.** Mid had L 1 um against Md's 0.13 um, so idet ran 3.9 to 6.9 uA over
  the corners. Mid is now a copy of Md.
- **The test-circuit current read the transient's tail.** Read at the end of the 2 us start-up
  transient, lna_det's current still held displacement current of floating nodes (0.58 nA against
  0.012 nA settled at tt). It is now read at the operating point after the transient.
- **A scratch detector run read double.** A detector-alone deck read its baseline before the
  warm-up tail had ended and doubled the apparent input step. Scratch reads now come after 0.9 us,
  as in the system bench.
- **TLINE settled slowly after a tap turned on.** Charge from the tap's node lifted x and the
  detector's gate, which recovered through the 90 kohm gate-bias resistor R1, and TLINE settled
  with a time constant of 74 to 78 ns at ss_cold, so the system run held each read 13 TCK (936 ns). R1 is now about 12 kohm, still
  50 times the gate's reactance at 2.45 GHz, and TLINE is within 1.2 uV 440 ns after the tap
  turns on at ss_cold (scratch runs without a tone). The reads are held 7 TCK.
- **The detector's rail switch leaked at fast and hot corners.** A 40 um low-threshold PMOS, its off
  current grew by decades from cold to 85 C; with the idet line, the old detector drew 133 nA at ff,
  1.32 V, 85 C (R21). The rail switch is now a thick-oxide PMOS (sg13_hv_pmos 120/0.45 um), and
  lna_det draws 1.14 nA there.
- **The T switches' inverters held low-threshold off devices.** In each tsw, the device of its two
  select inverters that is off in mission mode is now a thick-oxide one (M2 sg13_hv_nmos, M3
  sg13_hv_pmos, L 0.45 um), so the switches' drive leaks little at the hot corners; both tsw are
  counted in the startup bench's tsw_na.
- **The kit's NOR leaked at fast and hot corners.** The x shunt's sg13g2_nor2_1 drew 3.5 nA at ff,
  1.32 V, 85 C through its two off pull-downs. They are now thick-oxide devices, and the NOR draws
  0.73 nA there. The kit's buffers that carry the sequencer's outputs still leak 17.7 nA; the kit's
  standard cells are all thin-oxide devices (signoff/pending, testckt_drivers).

## Tester procedure and datasheet curves

- **A too-strong tone could pass the output ceiling.** TLINE can't rise above VDD, so a part whose
  baseline sits within 0.5 V of VDD (782 mV at 1.2 V in one mismatch sample) never trips the 0.5 V
  output ceiling, however strong the tone. The procedure now also fails an input step over 31.5 mV
  (the output ceiling less the 12 dB least gain), five times the largest good input step (5.78 mV,
  ss_cold_high).
- **The wide noise sweep read the wrong plot.** After a second `noise` analysis, `setplot noise3`
  picked the integrated-noise plot, because the first one-point run makes none and the plot numbers
  shift. The deck now takes `setplot previous` and checks that the spectrum has 41 points.
- **The supply split read a current that was not kept.** The operating point after the start-up
  transient holds only the `.save` list, so Lsp's branch current did not exist. The core current
  comes from the saved Lsn branch.
- **One reading of each state left the estimate at the mercy of TLINE's flicker noise.** The
  procedure read each state once and let the meter integrate as long as it liked. .noise of TLINE
  in the read states (benches/readnoise.sp, system bench at the five corners, commit 54ea9f2) gives
  262 to 295 uV/sqrt(Hz) at 1 Hz, from the detector's M6 and M7 (a third each), M8 (a fifth), M5
  and M10, falling as 1/f to about 0.9 uV/sqrt(Hz) near 1 MHz. The difference of two readings then
  carries 0.44 to 0.49 mV rms whatever the aperture, against input steps of 1.46 to 3.64 mV, so the
  estimate's noise sigma was 0.58 dB (ss_cold) to 1.28 dB (ff_hot_low), and the error plus three
  sigma 2.16 to 4.23 dB against 1.5 dB. The transient is noiseless, so the self-test rows never
  showed it. The circuit is near its own optimum here: a larger M7 cuts its noise as the root of
  its area but loads x and its own gate, and the step falls faster (hand estimate from x's 0.31
  division and Cdet's 0.92). Fix: the tester runs 64 START to output sequences, each reading a
  100 us mean started 1 us after its command, and averages each state; the baseline and input
  readings alternate, so their flicker noise falls as a chopper's. The figure is 0.63 dB (ff_cold)
  to 0.86 dB (ff_hot_low) on the same densities; 16 and 32 sequences gave 1.32 and 1.05 dB at
  ff_hot_low, and a 10 us aperture 0.94 dB, where white noise starts to count (scratch evaluation
  of benches/readnoise.py on that run's densities).
- **The tester's windows refused good parts for their baseline.** The baseline floor (50 mV, 15 %
  of the nominal baseline) and the read-headroom level (VDD - 0.6 V, 0.12 V under the read chain's
  0.1 dB compression at its worst crossing) were fixed margins, and the baseline's spread across
  mismatch is as wide: the cancel leaves an eighth of M7's current, so M7's mismatch against it
  comes eight times larger, sigma 91 mV at tt. The system bench never put its readings through
  tester/procedure.py. The readings of the statistics run's 40 system draws (make montecarlo at
  commit 7c9c91d, seed 2027), judged by the earlier windows, refuse 2 good parts: baselines 474 and 485 mV, output readings 617 and
  628 mV over the 600 mV level, errors 0.49 and 0.37 dB. A 0.1 dB level on the chain's incremental
  gain said nothing about what the estimate loses. The windows now come from the chain's own error
  in the estimate as the baseline moves (make readchain, readchain/window.py): the floor where a
  falling read current lifts that error past +1.0 dB (the cancel's output conductance takes the
  tone's current from the read diode), the level where compression takes it past -0.3 dB, at the
  worst corner or crossing. The same readings then give no refusal.

## Sequencer, its bench and flow

- **A tone 20 dB too strong gave a gain number.** The detector's output step saturates under the
  0.5 V ceiling: 481 mV on the model and 465 mV on the circuit (a scratch ngspice run at tt with a
  -10 dBm tone), and the estimates were 2.7 and 3.3 dB. The input-step ceiling of 31.5 mV now fails
  both (261 mV on the model, 217 mV on the circuit).
- **The sequencer took a long frame by its last three bits.** Its bit counter stopped at 3, so a
  4-bit frame ending in 101 started the warm-up; and a frame open at reset release could be taken,
  because the TSEL register came out of reset low. A fourth bit now marks the frame too long, and
  TSEL is taken as high in reset.
- **The first seqbench ran past two minutes.** The model costs 3.5 s of CPU for each simulated
  microsecond at its 10 ps noise step. The bench now runs its tester part and its command part
  apart, with the model's noise held 100 ps and 1 ns.
- **The first slack script died.** This OpenSTA's `report_worst_slack` has no `-corner`, and
  `report_design_area` ignores `>`. The script uses `worst_slack -corner` and `tee -file`.
- **The reset bench sent NEXT before the previous frame was taken.** `send` now returns only once
  the frame has been taken or refused.
- **The kit's metal filler left the sequencer under density.** Run in batch, it keeps fill gaps of
  1.5 um on Metal1 and Metal2 and 2.0 um above, which left Metal1 to Metal5 at 20 to 30% against the
  35% minimum. flow/metal_fill.drc uses the kit's patterns and keep-outs with 0.5 and 0.8 um gaps.
- **The kit's fillers fill only inside an EdgeSeal ring,** which a macro has no reason to carry.
  flow/density_fill.py draws a stand-in ring whose hole is the die and deletes it after the fill.
- **The first metal fill reached outside the die.** It took the layout's extent while the stand-in
  ring was still there. density_fill.py's die check caught it; the metal fill now runs after the
  ring is gone.

## Real-number model and its bench

- **The T switch's drive polarity was too weak a model fault.** The off taps' 65 fF reach the pins
  only through the switch and the x shunt's on-resistance, so exchanging the polarity moved the gain
  at 2.45 GHz by -0.30 dB and the pin-to-pin gain by -0.28 dB at tt (ac bench), under the 0.5 dB row.
  Lg given Lsn's value (-0.19 dB), Lsp given Lg's (-0.32 dB) and the follower sink's gate on vbn
  (+0.47 dB) were no stronger. The planted slip puts the x shunt's drain on RFOUT (-2.1 dB).
- **The detector staircase read low at 20 points a period.** Gate amplitudes came out 1.2% under a
  64-point run. The deck takes 32 points a period.
- **The whole-circuit reads were 4% low at 20 points a period.** RFOUT read 62.9 against 65.5 mV,
  and the output read 91.5 instead of 100.8 mV. Those decks take 64 points a period.
- **The detector settles slowly at low level (20 to 25 ns).** Each staircase level is now read as
  the extrapolated end of its settling; the first runs failed on flat tails at ss_hot and on a
  0.8 mV droop past saturation at ss_cold, and now take a 20 uV settled tolerance and hold droops
  under 1% of the top flat.
- **Icarus 13 crashed on a task output bound to an array element.** A temporary variable takes it.
- **The first model was slow.** A full update on every 10 ps noise draw cost 18 us of CPU. The
  detector, TLINE and supply current now run on a 0.5 ns step and the noise on 20 ps.
- **The output coupling cost 0.03 dB at 2.45 GHz.** Relaxing toward the newest sample did it with a
  100 MHz edge; it relaxes toward the mean of the last two samples.

## Gate resistance and the RF model bound

- **The drawn gate resistance could not follow the resistor corner.** Written as an expression of
  the kit's rsh_rsil (which every run loads from cornerRES.lib), the series resistor stopped
  `signoff extract` with "cannot read the value in 'Rg4 X4_g xcore_gn r={0.47+0.1*rsh_rsil}'"
  (the same with a bare `{...}` value). layout/fold_fingers.py writes the typical value (7.0 ohm/sq,
  15 ohm a contact) at every corner, which signoff matches against the schematic.
- **The design misses the NF goal under the kit's RF model at ff_hot_low.** `make rfbound` gives
  NF 5.13 dB there (over 5.0) and a gain 2.4 to 2.5 dB lower at every CI corner (12.75 dB at
  worst). Cause: rfmode=1 puts its own per-instance gate resistance (about 40 ohm NMOS, 22 ohm PMOS)
  and non-quasi-static charge on the core devices, against 0.5 to 1.2 ohm drawn. The drawn resistance
  alone raises the extracted NF by 0.010 dB at tt and 0.011 dB at ff_hot_low and lowers the gain by
  0.005 dB. Fix: the core's fingers widened to 1.78 um (Mn) and 2.5 um (Mp), which cuts the RF
  model's width penalty, and the match centred; on the redrawn lna_rf the bound gives NF 4.4 dB at
  ff_hot_low and 14.0 dB of gain at worst (doc/rf_bound.md).
- **Two test modules shared the name report.** tests/test_rfbound.py first put rfbound/ on the path
  and imported report, so the crossings tests, run in the same session, read the RF bound's
  report.py and failed. The RF bound's test now loads its script under a name of its own.

## Follower power

Each attempt aimed at the 0.35 mW target (292 uA at tt) while the -30 dBm tone stays within 0.1 dB of
the AC gain at ff_cold (R1). doc/sizing.md, Follower, has the runs and the arithmetic.

- **A class-A follower cut to the tone's peak current compressed the tone.** Mf 16 and Ms 9 fingers
  of 2 um took 274 uA (0.329 mW) at tt, above the 181 uA peak into the mixer model at ff_cold, but the
  tone came out 0.253 dB under the AC gain there (system bench, schematic), the self-test error rose
  from 0.67 to 0.97 dB, and the output tap moved the gain by -0.41 dB at tt. Cause: Mf's VGS rises
  faster than linearly with current, and the follower's compression grows as about 0.5 dB m^2 with m
  the peak over the quiescent current; R1 needs m at most 0.37. Not fixed: the follower stays at
  490 uA.
- **Mf's width did not buy the linearity back.** At Ms 9 fingers, Mf of 12, 16, 24 and 32 fingers gave
  -0.29 to -0.23 dB at ff_cold (scratch tone runs); an ideal current sink in place of Ms gave -0.265 dB
  at tt, so the sink's headroom is not the cause.
- **A flipped voltage follower holds its own current but not the gain plan.** With M1's current fixed
  by a PMOS source it is more linear per microampere, but it removes about 4 dB of the class-A
  follower's loss: 21.6 dB at tt and -0.20 dB at 306 uA, of which -0.09 dB is the core output
  compressing at the higher swing; a 96 fF Cin still left 20.3 dB and -0.26 dB at 259 uA (scratch, ideal
  bias lines). It also sources only its bias current, so it is not class AB. It needs a lower core gain
  first.

## Input match and core finger width

- **The match sat 200 MHz above the band.** The input network was sized on the schematic; the
  extracted lna_rf adds about 21 fF on g (the DC blocks' bottom plates) and wiring on out, and its
  S11 dip sat at 2.66 GHz at tt and 2.80 GHz at ff_hot_low (Zin 61 - 15j ohm at 2.45 GHz). The input
  network is now tuned on a scratch copy of the extraction: Lg 5.8 nH, Ls 2.8 nH, Ca up 10 %.
- **Centring with Ca alone cost noise.** Can and Cap up 25 % (0.27 and 0.25 pF) centred the dip at
  2.47 GHz but lowered the gate swing: NF 3.02 against 2.78 dB at tt (scratch-extracted). Moving Ls
  and Lg instead kept the swing; Q is 1.1.
- **Two-micron core fingers raised the core current to 0.95 mA.** With Mn as 16 x 2 um and its
  replica as one 2 um finger, the replica carried 14 % more than two 1 um fingers at the same vbn
  (scratch-extracted, tt). Md is left as it is, because Mid copies it for the detector's bias; Mn's
  fingers are 1.78 um instead, which gives 0.837 mA.
- **The centred match lowers the self-test's input step under its 1 mV floor at ss_hot_bcs.**
  A matched input holds RFIN near half the source voltage, where the old match, capacitive and
  above 50 ohm in band, held it 5 to 12 % higher. The system bench on the scratch extraction gives
  an input step of 0.994 mV at ss_hot_bcs (1.24 mV before) and 1.11 mV at ff_hot_low (1.37 mV);
  the self-test error stays 0.45 and 0.59 dB. Ls 3.2 nH (Zin 56 ohm) would win only about 5 %. The
  detector's load R2 went from 2.1 to 2.5 kohm, which raises every read by 19 %: 1.13 mV at
  ss_hot_bcs, and at ss_cold_high a 5.72 mV input and 261 mV output step on a 704 mV baseline, the
  top read 0.97 V at 1.32 V (system bench on the scratch extraction). The self-test error there
  rose from 0.81 to 0.94 dB.
- **The centred match cost IIP3 0.07 to 0.20 dB.** The redrawn core gained 0.14 to 0.22 dB, and the
  model's IIP3 fell with it: -10.28 dBm at tt against -10.1, -14.50 against -14.3 at ff_hot_low
  (`signoff sim signoff/mekra.toml model` at the five corners, extracted lna_rf, 2026-12-24; RL
  trials on copies of the extraction and schematic with RL's length edited). The output swing sets the third-order term, so IIP3 follows the
  gain. RL went from 2.7 to 1.6 kohm (rppd l 20 to 12 um), which gives 0.4 dB back: -9.91 dBm at tt,
  -14.01 at ff_hot_low, and every CI corner at or above its figure before the rework.
- **The larger read load raised the mismatch draws' worst self-test error from 0.84 to 1.05 dB.**
  The 2.5 kohm load lifts every reading by 19 %, and the detector's baseline scatters from 322 to
  883 mV over CI's ten samples, because the matched branch cancels 5/6 of a DC current that follows
  the mismatch of its mirrors. In sample 3 the output read reaches 969 mV at 1.2 V, where the read
  mirror runs short of headroom and the output step compresses (CI run of 2026-12-24, commit
  e1bde6e). The row holds (1.5 dB); the baseline's spread belongs to the self-test spread work.

## Detector read chain: sampled cancel (R33, R23, R32)

Runs named (scratch) are signoff sim of decks under build/scratch on schematic lna_det with the real
lna_bias, 2026-12-24; (system) are `signoff sim signoff/mekra.toml system --corner C --samples 0`
on the commit of that step, lna_rf extracted, the rest schematic.

- **The baseline was the difference of two large currents.** The cancel M10 took 5/6 of M7's
  current from the idet mirror and left the rest to a 0.5 x 0.2 um read diode mirrored 200:1. The
  mismatch of M6 against M7 (9.8 um2 each, about 5% of M7's current) came six times larger in the
  read current, and the read diode's own threshold added about 10%; the baseline ran from 387 to
  954 mV over eight draws (R33). The cancel is now sampled: while a timer runs after DET_EN, a
  switch ties M10's gate to the read diode's, so M8 and M10 act as one diode of 12 read units and
  M8 takes 1/12 of M7's current by their ratio; then the switch opens and M10's gate is held. The
  baseline is 200/12 of M7's current whatever the thresholds of M6, M7, M8 and M10.
- **A timer fed from idet moved M7's current.** The first timer charged its capacitor from one idet
  unit; as the ramp neared vdet the unit went into triode and its gate-drain capacitance pumped the
  ramp's slope into idet, so M7's current moved by 0.05% after the sample, which the cancel turns
  into 0.6% of the baseline (TLINE wobbled by 1 mV, scratch, tt). The timer is now a 0.7 Mohm
  rhigh into 0.94 pF.
- **Gain 100 into 5 kohm settled too slowly.** With two read units in M8 and R2 at 5 kohm, TLINE
  settled with a time constant of 87 ns in the system run at tt, the output read drifted by 354 uV
  and the estimate was left out (system, tt). M8 is one unit again and M9 200, into 2.5 kohm.
- **The read gain fell from the baseline up.** Without a cascode, M9 (L 0.35 um) lost 2.3% of its
  gain from 0.5 to 0.61 V (scratch sweep of IREF, gain against M7's current), which compresses the
  output step against the input step. M21 now cascodes M9, biased by the diode M22: 0.3u/3u left
  M9 in triode (flat only to 0.6 V), 1u/1u and 2u/1u took gain off at low level; 0.7u/2u keeps the
  gain flat within 0.5% from 0.39 to 0.67 V at tt (scratch).
- **The PMOS sample switch did not conduct at ss_cold.** The read diode sits 0.67 V under vdet
  there, so the PMOS switch, its gate at VSS, saw 0.4 to 0.55 V of VSG and M10's gate stayed 0.15 V
  off: baseline 897 mV, steps 0.16 and 4.5 mV (system, ss_cold). The switch is now a transmission
  gate (M19 with M24), each half with a half-size dummy on the opposite edge.
- **The 0.49 pF hold drifted at ff_hot_low.** The baseline read drifted by 49 uV against 2% of a
  1.67 mV input step, and the estimate was left out (system, ff_hot_low). The hold is now 1.9 pF,
  and the drift fell to 0.3 mV/us (scratch, ff_hot_low).
- **The input read was still settling at ss_cold.** After the input tap turns on, TLINE was 129 uV
  off 450 ns later (tail time constant about 61 ns), and the input read drifted by 151 uV against
  57 uV allowed (system, ss_cold, 7 TCK holds). The system bench now holds each read 9 TCK.
- **The headroom sweep also reads the bias.** The system bench sweeps IREF after the output read and
  finds where TLINE's gain falls 0.1 dB. IREF reaches the read current through the bias, whose own
  gain falls by about 2% per 100 mV of TLINE at ss_cold and 1% at tt (scratch sweeps, TLINE against
  IREF and against M7's current). Against M7's current the read chain holds within 0.1 dB up to
  0.74 V at tt and about 0.58 V at ss_cold, but the pin figure gives 452 and 291 mV. A straight
  line fitted to the gain under the baseline, to take the bias's drift out, picked up the read
  chain's own rise at low level and placed the compression at 366 mV at tt; it was dropped, and the
  figure stays the low-level median's, low by the bias's drift.
- **The taps' unequal loads still pull the estimate low.** Split at tt (build/scratch/split.sp,
  taps driven directly, -30 dBm): with Cdet 300 fF the estimate read 0.55 dB under the pin gain at
  the tone, of which 0.26 dB came from x to M7's gate; Cdet is now 600 fF and that part with the
  detector's law is -0.04 dB, but the output tap's load on RFOUT (-0.27 dB), the taps' unequal
  ratios (-0.12 dB) and the follower's compression at the tone (-0.15 dB, outside lna_det) remain.

## Detector read chain: static (R33)

- **The held cancel drifted at the hot corners.** At ff_hot_low TLINE climbed 0.31 mV/us through the
  baseline step (system run of commit 53eecca, TLINE record), 0.20 mV between the baseline and input
  reads against a 1.51 mV input step, so the estimate read 0.98 dB under the AC gain; ss_hot
  climbed 0.05 mV/us (-0.79 dB), tt 0.08 mV/us (-0.46 dB). About half was M7's current still moving
  after the sample, half the hold node's leakage into 1.9 pF (scratch, ff_hot_low).
- **The held cancel drooped within a tester's read time.** A production tester holds each step until
  its DC meter has read, milliseconds rather than the system bench's 504 ns. lna_det alone at ff,
  1.32 V, 85 C (res and cap bcs, x held at 0 V, idet 10 uA, no tone, ngspice deck outside the
  project): TLINE 311.5 mV at 1.5 us, 305.4 mV at 100 us, 255.9 mV at 1 ms, 213.4 mV at 2 ms; at tt
  it rose from 312.4 mV to 359.5 mV at 1 ms. The baseline moved by more than the input step within
  100 us. The sampled cancel was dropped for a static chain: the cancel M10 is 7 units of the idet
  mirror (1u/2u at first, now 4u/2u; one array with M4 and M5), so the read diode M8 (two 1u/0.35u units) carries 1/8
  of M7's current, mirrored 100:1 by M9 into R2. No node is held, so the reads agree at any meter
  time.
- **The model bench did not fit the sampled detector.** On commit 53eecca the model bench's detector
  fit stopped at the staircase's top level (TLINE at 1.08 V, clipped, creeping 40 to 50 uV a
  window). The static chain settles there: `make model_params` on commit 75cfee8 fits it (det_base_v
  0.370 V, tline_tau_s 34 ns), and `make seqbench` reads an estimate 0.44 dB under the model's pin
  gain.
- **The 3.4 kohm load took headroom the input step did not need.** R2 at 2u x 26u read every
  level 1.3 times higher than now (hand, the resistor's ratio), which lifts the baseline plus the
  output step toward the read chain's compression, highest at the hot corners, while the input
  step only had to clear its 1 mV floor. R2 is now 2u x 20u (about 2.6 kohm): baseline 366 mV
  and output step 107 mV at tt, and over
  the twelve corners of that run the input step stays at 1.49 mV or more (ss_hot_bcs), the
  baseline runs from 245 mV (ss_cold) to 554 mV (ff_hot_wcs), and the law between the steps stays
  within -0.42 dB (ff_hot_low, ff_hot_high) (scratch detector-alone run, commit be20f2b).
- **The read current folded back at ss_cold.** The system run at ss_cold (commit 1d89ff9 with the
  vbs filter) gave no figures: its IREF sweep's TLINE rose to 286 mV at 16 uA and fell to 103 mV
  by 30 uA, and figures.py took the falling windows under the baseline for the low-level gain
  (-17.3 kohm, "not positive"). lna_det alone at ss_cold with an ideal idet sweep: gain 20.5 kohm
  at 8 uA, 17.4 at 10 uA, 5.9 at 14 uA and negative from 16 uA; M6 and M11 stacked put nr at
  0.78 V, which left M5 (1u/2u units, moderate inversion when cold and slow) 0.28 V under vdet at
  10 uA, at the edge of saturation, so M6's and M7's current fell behind the cancel's. Fix: M4, M5
  and M10 in 4u/2u units and M11, M12 four times wider (weak inversion, nr 0.73 V): no fold up to
  24 uA at ss_cold, gain 21.7 kohm at 10 uA (same deck); the chain's headroom at ss_cold rose from
  65 to 105 mV (make readchain on commits 1d89ff9 and 00ed60d). figures.py now takes the low-level
  windows from the sweep's start up to its first window over the baseline, with a test of a
  folding trace.
- **The taps' series passes cut the tone at x, and the input step fell under its floor at
  ss_hot_bcs.** With the static chain's read gain (an eighth of M7's current at 100:1, 22 % under the
  sampled cancel's), the system run at ss_hot_bcs read a 0.88 mV input step (commit 00ed60d, crossings
  configuration), under the tester's 1 mV floor; ss_hot and ff_hot_low read 1.10 and 1.05 mV. The
  system's steps at the hot corners were 0.58 times the detector-alone run's: each tap's two series
  passes (0.7 um NMOS) against x's load formed a low-pass near the tone, worst when slow and hot.
  Fix: two fingers of 0.7 um in each pass. The steps rose 1.7 to 2 times (input step 1.80 mV at
  ss_hot_bcs, 3.72 mV at tt, system runs on the same commit with the change), and the on output
  tap's load on RFOUT grew from 0.28 to 0.33 dB at tt (0.31 to 0.34 dB over the five CI corners, ac
  bench), over the 0.3 dB that R26 set for the follower's rework; one finger of 1.0 um gave 0.30 to
  0.32 dB for about 1.35 times the steps (ac bench), which leaves the floor too little margin. R2 came
  down from 2u x 20u to 2u x 14u (about 1.8 kohm) to hold the baseline near 0.27 V at tt.
- **The read mirror lost its ratio as the read current rose.** With the doubled steps the output step
  lifts the read current by half at tt and by 90 % at ss_cold; M8, a diode, sat at its own VSG while
  the cascode held M9 at about 0.15 V, so their ratio fell with the current, and the chain's 0.1 dB
  level came down to 378 mV at ss_cold, 10 mV over the baseline plus the output step (make readchain
  with R2 at 1.8 kohm, before the fix; the 0.1 dB level then followed the read current, not VDD).
  Fix: M8c, M21's density, cascodes M8 from the same bias, so M8 and M9 sit at one drain voltage; the
  chain then holds 0.1 dB to within about 0.36 to 0.48 V of VDD, with 279 mV or more over the baseline
  plus the output step at every corner that compressed within the sweep (make readchain, same
  commit); the sweep now runs to 8 uA, since ff_cold did not compress within 4 uA.
- **The system bench's headroom probe reads the cancel, not the read chain.** After the output
  read the bench ramps IREF, which moves idet, M7 and the cancel M10 together; the read current is
  their difference, 1/8 of M7's, so any drift of M7's current against M10's with idet comes eight
  times larger in TLINE's gain against IREF. On the static chain that gain falls 1.7 % per uA of
  idet from the lowest levels (lna_det alone with an ideal idet sweep: 33.3 kohm at 8 uA, 31.6 at
  11 uA, 28.6 at 17 uA), and the pin figure reads -103 mV at tt (system run on commit 75cfee8),
  while the read chain alone, probed by a current drawn from the read diode's node, holds the
  output step within 0.1 dB up to 718 mV at tt (`make readchain` on commit 1d89ff9; doc/sizing.md,
  Headroom, for the final circuit).
  Three attempts to make the probe read the chain, lna_det alone at tt with an ideal idet sweep:
  (1) the chain as built: gain 1.7 %/uA down; (2) M5 and M10 cascoded by equal-density PMOS from
  the read cascode's bias, so that both drains sit at the same voltage: I10/I5 held at 0.8744
  within 0.01 % from 8 to 19 uA, but I7/I5 still fell from 1.0149 to 1.0101 from 8 to 12 uA (M7's
  drain, set by M12 against M6's diode, moves with the read diode's node), and the gain fell 1.05 %
  per uA; (3) M6 and M7 at L 0.7 um, W doubled, with (2): I7/I5 still fell 0.35 % over 4 uA and
  the gain 1.0 % per uA. Holding 0.1 dB over the 150 mV from the baseline up needs M7 against M6 to
  track within about 0.14 % over the sweep, which none reached. Not fixed: the pin figure stays
  printed as what it is, low by the cancel's drift, and the row readchain_headroom is pending with
  the chain's own figure from `make readchain`.

## Statistics run

- **The first report took each draw's figure from spec/values.csv alone.** signoff writes a row's
  draws there only when every draw gave it a value; a row that one draw left without a value has
  no draw lines at all (the before run: 5 of 50 ac draws void, and no mc_gain line). The report
  now takes a draw's figure from its logs where values.csv has none, and treats a draw whose run.log
  holds an error line as void, as signoff does. tests/test_montecarlo.py holds a system case with no
  draw lines and one void draw.
- **The first report numbered the draws 1 to N.** With --seed, signoff names a draw by its seed
  (tt_sample_20270001 for the first draw of seed 2027). The report now takes the draws from the
  folder names, and fails when there are more folders than draws.
- **Today's circuit loses draws to its operating-point guards.** In the before record
  (`make montecarlo MONTECARLO_SHORT_DRAWS=50 MONTECARLO_SYSTEM_DRAWS=12`, seed 2027, 2026-12-24,
  commit 017827c, lna_rf extracted, the rest schematic; kept in build/, not committed) 5 of 50 ac
  draws are void: core current 0.536 and 0.596 mA (draws 7 and 30, under the 0.6 mA guard), core
  output 0.375 and 0.447 V (draws 36 and 39, over 0.15 V from mid-supply), and in draw 20 RFOUT
  dead (gain under -40 dB, NF 29 dB) at a normal 1.008 mA core and 483 uA follower. One system draw
  of 12 (draw 6) has a 954 mV baseline and a 1.68 dB self-test error, over the 1.5 dB row. The
  core current's sigma is 0.098 mA (48 draws) and the baseline's 180 mV (11 draws): the bias and
  detector work own the fix; the guards stay.

- **The core's output DC still voids draws.** In the final run (`make montecarlo
  MONTECARLO_JOBS=6`, seed 2027, 2026-12-25, commit d13c65d, lna_rf extracted, the rest schematic)
  no draw falls under the 0.6 mA core guard (0.731 to 0.981 mA), but 6 of 50 draws are void in ac,
  noise and sparam on the 0.15 V guard of the core output around mid-supply: the startup bench
  reads the core output at 0.573 V with a sigma of 91 mV over the 50 draws (0.382 to 0.768 V), and
  it follows the core current (correlation 0.55). The loop holds the replica's output at VDD/2, so
  what moves the core's is the core's mismatch against its 1/16 replica, multiplied by the core
  output's DC resistance (about 3 kohm: RL is AC-coupled). Not fixed: a larger replica at the
  core's density costs bias current over the 0.2 mW target (doc/sizing.md); the fix is a bias loop
  that senses the core's own output through a low-pass in place of the replica's, which changes
  the loop and its bench and is not built. The guards stay; the row montecarlo_void_draws in
  signoff/pending holds it.

- **CI's draws met the core output's guard too, and the bias loop railed at the slow corners.** On
  commit ed1a758 CI's sample 7 stopped its ac bench with the core output at 0.4445 V, 5.5 mV past
  the guard (clean-clone CI run, 2026-12-25). The core output's mean sat under mid-supply at every
  corner: 0.567 V at tt and 0.479 to 0.487 V at ss_hot, ss_cold and fs_cold_low against 0.54 V
  (`make crossings` on commit d13c65d). At the slow 1.08 V corners the loop had run out of range:
  the EA lifts both inputs halfway toward VDD, which lifted its pair's sources, and its output could
  not pull vbp low enough, so the replica sat 35 to 43 mV under vmid; at tt the EA left 12 mV and the
  core sat 22 mV under its replica (5 mV of it the inductors' series resistance, the rest the
  extracted core against its schematic replica). Fix: the EA's input dividers lift a third of the
  way (Rp2 and Rn2 doubled, Cp2 and Cn2 halved), so the replica sits 13 to 16 mV under vmid at the
  slow corners, and vmid is 0.519 VDD (Rb 467 um), which centres the core output: 0.600 V at tt,
  0.532 to 0.539 V at the 1.08 V corners, 0.660 V at ff_cold; CI's ten draws read 0.476 to 0.672 V
  (signoff sim on the changed circuit, 2026-12-25; loop phase margin 85.6 to 96.5 deg and start-up
  at most 0.33 us over the 19 corners and crossings). The mismatch sigma of the core output is
  unchanged: the statistics run on this circuit (commit 5668a4e) reads it at 91 mV around 0.606 V,
  and 4 of its 50 draws are void on the guard, 6 before (doc/montecarlo.md).

- **Fixed: the bias loop now reads the core's own output.** The EA's + input is a divider whose
  resistive arm now starts at the core's output, through Rso (rhigh, about 56 kohm, drawn in lna_rf
  beside Crl, brought out as the port os), and whose capacitive arm (Cp1, 0.6 pF) starts at the
  replica's output: at DC the loop holds the core at vmid, and above about 0.9 MHz the replica, which
  has no gate filter, gives the loop its speed. Three steps on the way, each run with `signoff sim`
  on a schematic copy of signoff/mekra.toml at tt unless named (2026-12-25):
  - *The core alone in the loop rang.* With the EA reading only Rso's end, the core's gate feed
    (Rbp, 20.5 kohm, against the 1.9 pF gate network, about 4 MHz) sat near the loop's crossover:
    34.6 deg at 5.5 MHz at tt (the double-injection bench below; the old bench read -0.6 deg), under
    the 45 deg row. A loop slowed to about 2 MHz for its phase was not tried: it would slow the
    start-up, which the replica's fast path keeps.
  - *A crossover too fast rang, one too slow cost phase.* With the divider's original caps (Cp1
    7 um sides) the core's lag came in near the crossover and the core current overshot 11.6 % at
    start-up; with 14 um sides 4 %; with 20 um sides (the design) the overshoot is under 2 % and the
    start-up 0.27 us at tt and 0.40 us at ss_cold. Larger caps load the replica's output (24 and 28
    um sides: 62.9 and 58.8 deg at ff_cold against 68.6 deg).
  - *The loop-gain bench read the new loop wrong.* It opened the loop between the EA's output and
    vbp with an ideal source into vbp, which left the core's gate network off the EA's output: for
    the new loop it read 58 deg at 19.6 MHz at tt where the loop has 84 deg at 16.4 MHz. The bench now
    opens the loop at vbp by a voltage and a current injection (Middlebrook, Tian) and combines the
    two; on the old circuit that reads 91.5 deg and 10.85 MHz at tt against 91.8 deg and 11.08 MHz of
    the old pure-gate break, which was exact there (scratch run on commit 5800b0c).
  - *A rppd sense resistor cost gain.* Rso of rppd (51 kohm, 0.5 x 100 um) is a lossy line at
    2.45 GHz: 0.22 dB of gain at tt on the schematic; rhigh (0.5 x 19 um) takes 0.07 dB, NF +0.01 dB.
  - *Magic's rhigh read back as a rppd.* Magic writes rhigh without nSD (7/0), as the kit notes say;
    layout/extblock.py now adds nSD over each resistor of a rhigh_* generator cell, and lvs matches.
  Result on CI's draws at tt (schematic copy): the core output reads 0.593 to 0.605 V, sigma 4.8 mV
  (91 mV before), and 6.2 and 7.5 mV over seeds 11 and 12 (20 draws each).
  On the extracted lna_rf (commit 8d96499): 10.2 mV over CI's ten draws and 8.1 and 9.4 mV over seeds 11
  and 12 (startup bench); the statistics run (`make montecarlo MONTECARLO_JOBS=8`, seed 2027) reads
  0.587 to 0.618 V, sigma 7.7 mV, and none of its 50 short or 40 system draws fails. Start-up, which the
  crossover's slow tail now sets, takes at most 0.50 us at the 19 corners and crossings (ss_cold_bcs)
  and 0.53 us over the 50 draws, against 0.33 us before. The guards stay as they are, and the row
  montecarlo_void_draws is gone from signoff/pending.

## Bias references for matching (R22, R28)

Runs: `signoff sim signoff/mekra.toml startup --corner tt --samples 10` (CI's draws), `--samples 20
--seed 11` and `--seed 12`, schematic bias, extracted lna_rf, 2026-12-24; the corner figures from
`signoff sim crossings/mekra.toml startup biasloop --corner CROSSINGS_SHORT --samples 0 -j 2`. The
operating-point study is described in doc/sizing.md, Bias references.

- **Attempt 1: the bias over 0.2 mW.** Md one 1.70 um finger (4.3 times the old area), Msr 1.85 x
  0.26 um, EA tail 4 x 3 uA: bias 0.201 mW, core sigma 6.0 % on seed 11 (study). Fix: EA tail halved
  to 2 x 3 uA and Msr 1.75 um, 0.194 mW.
- **Attempt 2: the core's sigma over 6 %, and the core current out of its 10 % window over the
  corners.** Same Md, at commit beb332b: core sigma 8.0 % over CI's 10 draws, 6.0 % (seed 11), 7.6 %
  (seed 12); the core ran 0.723 mA at ss_cold and 0.945 mA at ff_hot_wcs against 0.834 mA at tt
  (-13.3 and +13.4 %), the follower 434 to 561 uA. Cause of the corner spread: the diode's drain sits
  at vbn and the core's at its output, 0.22 V apart at ss_cold and 0.06 V the other way at ff_hot_wcs,
  and at L 0.13 um that moves the ratio by about 0.5 % per 10 mV; the old 0.40 um Md had a
  narrow-width shift that cancelled it. PMOS mirror at L 1 um (0.708 to 0.998 mA) or 4 um (0.727 to
  0.943 mA), and the EA tail back at 4 x 3 uA (0.727 to 0.949 mA), changed nothing, which ruled out
  the mirror's channel-length modulation and the EA.
- **Attempt 3 (the design): corners fixed, the core's sigma still over 6 %.** Md as five 0.43 um
  fingers (0.28 um2), Msr as three 0.6 um fingers, Mi as two 1 um fingers like Mf1, at commit
  09c50e3: the core holds -9.4 to +7.1 % of tt at the 19 crossings, the follower 469 to 548 uA, bias
  0.194 mW at tt. Core sigma 7.1 % over CI's 10 draws, 5.5 % (seed 11), 6.7 % (seed 12), 6.3 % over
  those 40; follower 5.1, 5.3 and 5.5 %, 6.4 % over the 40. Not fixed: the replica, the core's own
  devices and the feed chain leave 4.3 % whatever Md is, and 6 % needs about 140 uA in Md alone against
  167 uA for the whole bias at 0.2 mW (doc/sizing.md). The core's 6 % target is missed with the best
  figure above; the follower's holds on each set of draws and misses on the 40 together. With the
  EA tail at 3 x 3 uA (commit e0d6434, below) the figures are 7.2, 5.5, 6.7 and 6.3 % for the core,
  the same for the follower, the core -9.1 to +7.1 % over the crossings, and the bias 0.198 mW.
- **The follower's sink reference put its noise, and the output's signal, on Ms's gate.** The
  matched reference (Msr, 27 uA from Mpo1) drove vbs straight into Ms's gate, 18 times Msr's width,
  with about 3 kohm behind it. At tt Mpo1 and Msr took 6.7 and 3.3 % of the output noise at
  2.45 GHz and the NF read 3.37 dB; Ms's gate-drain capacitance also coupled the follower's output
  onto vbs, so Ms sank a share of the signal current and the gain read 16.36 dB (`signoff sim
  signoff/mekra.toml noise ac --corner tt` on commit cecbadd, lna_rf extracted). Fix: Rs (rhigh,
  about 40 kohm) and Cs (600 fF MIM) filter vbs at 7 MHz; no DC flows in Rs. NF 2.88 dB and gain
  17.02 dB at tt, NF at most 3.53 dB (ss_hot) and gain 16.18 to 17.48 dB over the five CI corners
  (same benches after the change).
- **The EA tail at 2 x 3 uA no longer lets the divider-cap fault through the row.** With the tail
  halved for the power budget the loop's gm falls, and the planted divider-cap fault (Cp1's plate on
  vdd) leaves 49.6 deg at ff_cold against the 45 deg row (`signoff sim signoff/mekra.toml biasloop`
  at the five CI corners on a patched copy, commit 09c50e3). Raising the tail again only to bring the
  fault back under 45 deg would weaken the loop for the fault's sake, so the tail stays at 2 x 3 uA
  (PM 90.4 to 107.2 deg, start-up at most 0.37 us over the five CI corners, bias 0.194 mW at tt,
  commit after 740532e) and the fault was replaced. Other loop slips tried on the same tail, each
  left above 45 deg at every CI corner: Cc's l typed 2.6u (64.2 deg at ff_cold), Rbias's l typed
  54u (73.3 deg), Cc's top plate on the load mirror's node d1 (116.6 deg), Cc's plates both on out
  (80.2 deg). The planted bias fault is now Mpo1's finger width typed 108u for 10.8u
  (tests/faults/follower_ref_width.patch): the follower sinks 2.9 mA and mission power at tt rises
  from 1.80 to 4.92 mW, over the 2.6 mW row, with the core current and the guards unchanged.
