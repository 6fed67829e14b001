Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no
part in it and worked from the specification and the plan alone. A second set
of cases was raised later from the plan, again without simulation. Each
finding below was fixed in the plan or the design, or waits for a part that is
not built yet, and each names the test or run that covers it. Figures are from the schematic (``signoff sim``, one bench
at one corner) unless a line says otherwise.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 1-unit replica against a 50-unit Q1 on a shared base spreads by about
       10% with the kit's per-instance HBT area mismatch, against a 3% row.
     - blocker
     - DC emitter degeneration of about 11 VT: Re of 60 ohm under Q1 (a 2-by-2
       group of unit segments), 25 Re under Qref, 50 Re under Q3; Vcas raised;
       delta-VBE pair of 4 and 32 units.
     - Rows ``trim_mismatch`` and ``testpin_mismatch`` (20 seeds at tt);
       ``vce_q1_v`` printed by ``lna_sp`` at slow_cold.
   * - R2
     - During the break-before-make dead time, or with ATEST open, Q4
       saturates and pulls Q3's current out of the shared Vcas, which
       collapses Q2's base.
     - major
     - Q4 has its own divider tap and bypass (``vcas_t``); mode codes 00, 10
       and 11 all select the dump.
     - ``testmode`` probes Vcas, VCE(Q2), VCE(Q4) and VCE(Q1) through entry,
       ATEST at 1.4 V, 1.6 V and 0.9 V, ATEST open, and exit
       (``vcas_shift_mv``, ``vce_q2_min_v``, ``vce_q4_min_on_v``).
   * - R3
     - ngspice-45 gives a resistor with its own temp = 16.85 the noise of
       317 K, so a noise figure formed that way is off by up to 0.09 in F.
     - major
     - The 50 ohm source sits at the circuit temperature, and its own noise
       is referred to 290 K when F is formed.
     - ``tests/test_noise.py``: a matched 6 dB pad reads 10 log(1 + 3T/290)
       dB through the bench's own code at -40 C and 85 C.
   * - R4
     - RF rows judged at the reset code read S21 0.6 to 0.7 dB away from the
       trimmed part.
     - major
     - ``lna_sp`` repeats the tester's code search at 27 C and 1.80 V in its
       own run, then measures at the corner.
     - ``lna_sp`` prints the code it used.
   * - R5
     - At the slow corners VDDA never passes 1.71 V, so the start-up origin
       is undefined.
     - major
     - t0 = ramp min(1.71, vdd)/vdd.
     - ``tests/test_waves.py::test_origin_known_answers``; the ``startup``
       row at four ramps and five corners.
   * - R6
     - With a 1 ms ramp VDDA still rises 0.18 V after t0 at the fast
       corners, which a short-channel mirror turns into more than 1%.
     - major
     - Mirror and DAC PMOS of L = 4 um.
     - ``line`` bench at fast_hot: 1.22 %/V of the bias current over 1.71 to
       1.89 V; the ``startup`` row at 1 ms.
   * - R7
     - Base currents drawn from Idac and the rppd temperature coefficient
       move the trimmed current by 2.7% at the slow corners.
     - major
     - Q3 fed through its own 50 Rfeed; LSB of 1.56%; 2.7% booked for
       temperature.
     - ``trim`` row at slow_hot (3.14%) and slow_cold (2.15%).
   * - R8
     - A DAC fault in the MSB still reaches every code, so it is never caught.
     - major
     - The planted fault is the fixed part drawn with 24 units.
     - The ``dac_fixed_part`` fault, which turns the ``trim`` row from met
       to missed in the faults check of ``signoff run``.
   * - R9
     - CI time left out the faults and the build.
     - major
     - The tone runs only in a final 30 ns window; faults aim at short
       benches.
     - The CI log times ``make test`` and each configuration's run. In the
       CI run on a clean clone (schematic, no layout yet), the spec check
       took 644 s and the faults check 260 s, 15 minutes in all against
       the table's 8, which assumed eight cores for the benches.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With ATEST forced at 0.9 V, Q4 has no VCE left, so the pin reading
       is far outside 3%; a bench forcing one convenient voltage hides it.
     - major
     - ATEST is specified at 1.4 to 1.6 V. Q4's own tap was set for that
       range.
     - ``testmode`` forces 1.4 V and 1.6 V at every corner and reports the
       worse error; 0.9 V is kept as a disturbance case for Vcas.
   * - S2
     - Once the core is drawn, a schematic ``lna_sp`` would pass the
       extraction-only rows while layout resistance in the emitter bus
       detunes the match.
     - major
     - The RF rows will be judged with the core's extracted netlist in
       ``lna_sp`` at all five corners and the trimmed code.
     - Not built yet: the rule stands in the ``core_layout`` line of
       ``signoff/pending``.
   * - S3
     - A search on Q1's own current picks a code that a tester, who sees only
       the pin, cannot reproduce; the replica's error then adds to the trim.
     - major
     - The shared search reads 50 times the ATEST current in mode 01 at
       1.5 V, and the trim row judges Q1's own current.
     - ``trim_mismatch`` (20 seeds at tt): worst 2.36%.
   * - S4
     - A reference that never starts sits at a flat leakage current and reads
       as settled against its own final value.
     - major
     - Settling is judged against the conducting-state current of a separate
       run in which the pair's base is forced on, and a conducting state far
       from its design value fails the run.
     - ``startup`` bench; ``tests/test_waves.py`` (a flat leakage against a
       far reference reads as never settled).
