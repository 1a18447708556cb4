Design review
=============

The plan was reviewed twice by reading, before any design work. The first round produced findings
R1 to R12, which the plan carries and which doc/review.md tracks with the test or run behind each.
The second round found the three cases below. Each was checked against the circuit and logic as they
now stand.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - Self-test steps of about 0.5 us are far shorter than a production DC meter's integration
       time, so the meter averages baseline, input and output together.
     - high
     - Each step is now held until the tester advances it. TDO rises once a step has dwelt six TCK,
       and a NEXT command is taken only after that, so the meter can integrate for as long as it
       needs. TCK is at most 14 MHz, so the six TCK last at least 430 ns, after which TLINE is within
       2 uV of its final value at ss_cold (scratch tap steps without a tone, extracted lna_rf; the
       settling tail's time constant is about 42 ns there).
     - Sequencer bench in Icarus (make seqtest) holds each step 50 us and checks that an early NEXT
       is ignored; the system bench prints the drift of each read over its window (base_drift_uv,
       in_drift_uv, out_drift_uv) and drops the estimate when one exceeds 2% of the input step. A
       whole-circuit run with a 50 us hold was not made, because of its run time.
   * - With EN tied high, or high before VDD is valid, the reset synchroniser and the mode register
       power up in arbitrary states, so det_en or a tap select can stay high in mission mode.
     - medium
     - A stated port requirement rather than a power-on reset: EN must stay low until VDD is valid,
       for at least 20 ns, and must not be tied high (README port table). A power-on reset is not
       built.
     - None yet. The sequencer bench starts with EN low; a power-up run with EN high is listed in
       signoff/pending as power_on_reset.
   * - The detector's bias branch in bias_replica cannot see det_en, and the direction of idet was
       undefined, so the bias block could draw current in mission mode or not fit lna_det.
     - medium
     - idet is an NMOS mirror drain in bias_replica that sinks current; lna_det sources it from a
       PMOS mirror of its own behind det_en. With det_en low the PMOS mirror is cut off, so the
       idet drain sits in triode at VSS and no test-circuit current flows.
     - startup bench, figure testckt_na and its parts: every current of lna_det, both T switches,
       the x shunt's NOR, the idet line and the three kit buffers in mission mode. 0.44 nA at tt and
       at most 2.5 nA for all but the buffers at every corner and crossing; the buffers take the
       total to 16 to 20 nA at ff and 85 C (CI run of 2026-12-24 and doc/crossings.md, extracted
       lna_rf, the test circuits schematic; pending as testckt_drivers).
