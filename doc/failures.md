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
