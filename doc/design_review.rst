Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no
part in it and worked from the specification and the plan alone. A second set
of cases was raised later from the plan, again without simulation. Each
finding below was fixed in the plan or the design, and each names the test or
run that covers it. Figures are from the schematic (``signoff sim``, one bench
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
       (``vcas_shift_mv``, ``vce_q2_min_v``, ``vce_q4_min_on_v``). The
       register's side is held by the logic testbench (row ``logic_bench``),
       which checks every cycle that both gates are open for two SCLK cycles
       at each mode change and that 10 and 11 select the dump, and by the
       planted fault ``dead_time``, which it catches.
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
     - ``benches/startup.sp`` (the ``t0`` parameter);
       ``tests/test_curves.py::test_origin_known_answers``; the ``startup``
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
     - ``lna_sp`` takes the extracted core (``signoff/ganmatch.toml`` lists
       the core with its layout) at all five corners at the trimmed code.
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
     - ``startup`` bench, which gives no figure when the held state lies
       outside 0.6 to 1.5 times Qref's design current;
       ``tests/test_trim.py`` ties that design current to the search's target.

Cases from the review of the first cut
--------------------------------------

Figures in this table are from ``signoff sim`` runs of one bench at one
corner on the current design, with the core extracted unless a line says
schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The reference's zero-state shunt held the zero state on purpose, took
       18% of the pair's current through a path that is not PTAT, and ran
       furthest below the model's VBE range.
     - major
     - Shunt removed; XRP re-centred (the code is 16 again at tt). The
       start-up stays. The reference still holds its zero state without
       its start-up in our runs, so ``startup_gate`` is still caught. A
       start-up that never releases is planted as ``startup_release``.
     - ``startup`` row; faults ``startup_gate`` (every ramp ends at 0 A at
       tt) and ``startup_release`` (the ``trim`` row reads 87% at tt).
   * - C2
     - The DC ratio rows depend on Q1's emitter bus, which a
       capacitance-only extraction cannot see.
     - major
     - Q3's and Qref's emitter and base paths carry drawn strips of 50 and 25
       times Q1's bus and base feed. ``layout/core.tcl`` computes and prints
       them (Q1 emitter bus 0.173 ohm, base feed 0.195 ohm).
     - ``tests/test_layout.py``; ``make case`` with
       ``emitter_bus_unmatched`` and ``emitter_bus_matched`` (1 ohm, schematic,
       slow_hot): unmatched, trim 3.85% and test pin 1.16%; matched, 2.83% and
       0.02%, as without the bus (runs made before the reference resistor
       gained its rhigh part).
   * - C3
     - The test pin's samples had a sigma of 1.04% (one part in 250 outside
       3%); trim at slow_hot reached 3.80% over 20 samples.
     - minor (major with C2)
     - Q1 of 100 units against 2 replica units, Re under Q1 as a 4-by-4
       group, Q1's Rfeed as a 2-by-2 group; ``make size`` rounds the count to
       whole 2-unit replicas and prints ``replica_units``. XRP gained an rhigh
       part that cancels the trim's temperature drift.
     - Rows ``testpin_sigma`` (at most 0.75%, four sigma within 3%) and
       ``trim_sigma`` (stretch). Trim with mismatch: 1.81% worst, sigma 0.56%
       at slow_cold; 2.19%, sigma 0.56% at slow_hot.
   * - C4
     - ``mu_min`` measures the output coil at 0.1 GHz, not the amplifier.
     - minor
     - ``lna_sp`` also prints mu over the points where abs(S21) exceeds 1, and
       the greatest abs(Gamma_in) over 0.1 to 10 GHz with the shunt coil
       lossless (a bound for its lower resistance below 1 GHz).
     - ``mu_gain_band_min`` 1.011 to 1.015 and ``gamma_in_max`` 0.916 to
       0.928 over the five corners; ``tests/test_rf.py``.
   * - C5
     - ``make size`` printed a result with arguments missing.
     - major
     - No defaults for BETA, RS, F or CORNER.
     - ``tests/test_make.py`` leaves out each argument in turn.
   * - C6
     - Q4, the reference's pair and Q1 at the edge of, or outside, the
       npn13G2 model's range.
     - minor
     - Q4's divider is 4 units over 33 (VCE 0.421 V at fast_hot, ATEST at
       1.4 V). Q1 has 0.459 V at slow_hot. The pair stays at 0.56 to 0.63 V
       at fast_hot, because 0.65 V would need about ten times its current.
     - ``testmode`` prints ``vce_q4_min_on_v`` and ``vce_q3_min_on_v``;
       ``lna_sp`` prints ``vce_q1_v``; ``make case CASE=ptat_dense`` (pair at
       four times the density, schematic) moved the trim at fast_hot from
       1.09% to 0.43%.

Cases from the review of the release and of the mount plan
------------------------------------------------------------

The release was mounted as an integrator would mount it, and the plan for the
mount was reviewed by hand. Figures marked "mount" come from the ``mount``
bench (``benches/mount.sp``), the rest from the bench named in the row, each
with ``signoff sim`` at one corner on the extracted core unless the row says
schematic. The figures over all five corners are those of the CI run named in
the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Every return shared VSS: with 0.1 nH on VSS alone, S11 -6.9 dB, S21
       12.3 dB and mu -1.98 at 2.73 GHz.
     - blocker
     - The input loop (Cbyp, the shunt coil, RFIN's ESD diode) returns on
       VSSRF, four pads in two coupled pairs. The decoupling sits behind 30
       ohm, so the tank's RF current returns through the VDDA pads and VSS
       carries none. Ls is 0.3 nH on the die, with 0.08 to 0.24 nH of VSSRF
       bonds in series on the mount.
     - Rows ``mount_nf``, ``mount_s21``, ``mount_s11`` and
       ``mount_s11_stretch`` at every corner, bonds at 0.25 and 0.75 nH. The
       planted fault ``decoupling_undamped`` is caught by
       ``mount_stability`` (mu -0.93 to -0.98 at the five corners). The strap from VSSRF
       to VSS (``vssrf_strap``) is not caught and is a listed miss in
       ``signoff/pending``.
   * - M2
     - Below the Ls-Cbyp resonance Q1's input resistance was negative
       (-147 ohm at 0.25 GHz with the shunt coil removed, tt), and only the
       shunt coil's damping held mu above 1.
     - major
     - 21 Cbyp plates (177 pF) in series with 3 ohm of rppd. Lg 5.4 nH retuned and
       Ls 0.3 nH kept; the shunt coil lost its 30 ohm.
     - ``gamma_in_max`` of ``lna_sp`` (shunt coil lossless) stays below 1
       at every corner; rows ``mount_stability`` (mu over 0.1 to 20 GHz, bonds at 0 and 1
       nH) and ``mount_kick`` (a 50 fC kick into VSSRF with the RF ports
       open, shorted and on 1 nH; 0.015 to 0.029 over the five corners in
       the CI run of 737b670).
   * - M3
     - No ESD at any pad.
     - major
     - The kit's diodevdd_2kv and diodevss_2kv at RFIN, RFOUT and ATEST, and
       an anti-parallel pair of diodevss_2kv from VSSRF to VSS. The rail
       clamp is the chip's.
     - Every bench includes them through ``circuits/ganmatch.sp``. Their cost
       at tt (``make case CASE=no_esd BENCH=lna_sp CORNER=tt`` against
       ``lna_sp --schematic``): NF 1.397 dB without, 1.379 dB with; S21
       18.16 and 18.13 dB; S11 -18.7 and -17.3 dB. ATEST with VDDA off: 5.2 to 6.6 mA (supply-order
       bench, datasheet Integration).
   * - N1
     - ``make size`` accepted out-of-range and unknown values, or ended in a
       traceback.
     - major
     - BETA 10 to 1000, RS 10 to 200 ohm, F 0.1 to 20 GHz and LS 0.01 to 5
       nH are checked; an unknown variable is refused; each refusal exits 2
       with a ``make size:`` message.
     - ``tests/cases/make_size.toml`` and ``tests/test_make.py``, one case
       each.
   * - N2
     - Trim with mismatch was judged only at tt and the slow corners, while
       fast_cold reached 3.81% (sigma 0.94%).
     - major
     - The locked ``trim_mismatch`` row runs its 20 samples at every corner,
       and ``trim_sigma`` follows it.
     - Rows ``trim_mismatch`` and ``trim_sigma`` at all five corners.
   * - N3
     - The testmode bench forced ATEST before VDDA was up (4.39 mA into the
       pin at 0 s), and the whole bench held it at 1.5 V from 0 s.
     - minor
     - The tester's relay closes only after VDDA has passed 1.71 V, in both
       benches.
     - ``testmode`` prints ``pin_unpowered_ua`` (0.000 uA at tt) and its
       figures are unchanged to five decimals; ``whole`` at tt gives 17.23 dB
       and 5.53 mA.
   * - N4
     - Long runs printed nothing, and trim and testmode did not say what they
       ran.
     - minor
     - The make targets print a line before each corner; trim says that the
       search runs at 27 C and 1.80 V from the reset code, and what its two
       error figures mean; testmode prints the pin current, Ic and each frame
       it loaded.
     - ``tests/test_make.py``, ``tests/test_trim.py`` and
       ``benches/testmode.sp``.
   * - N5
     - Documents disagreed or named no run.
     - minor
     - The README diagram says 100 units, the slack label follows the flow's
       corner, and each figure names its run. The flow rows' own texts are in
       the locked limits and are left as they are.
     - ``tests/test_table.py`` for the slack label.
   * - N6
     - An integrator could not place the block.
     - major
     - The datasheet's Integration section: pins, levels and pads, the
       reference mount, ESD and the rail clamp, absolute maximum ratings,
       supply currents per mode, power-up and register timing.
     - The runs named in that section.
   * - P1
     - One VSSRF bond is larger and less certain than the whole Ls.
     - major
     - Four VSSRF pads in two coupled pairs, 0.325 times one bond, counted in
       Ls.
     - Rows ``mount_s11`` and ``mount_s21`` at 0.25 and 0.75 nH at every
       corner.
   * - P5
     - CI was already over its budget.
     - major
     - The mount cases of a corner run in one deck after one code search,
       with short kicks.
     - The times that ``.ci/run`` prints for each configuration (README).

The layout finding of the release review is fixed as well: the DAC's array
has a full ring of dummy units (41 dummies) and every resistor row ends in a
dummy segment at each end, all in the schematic and matched by LVS.

The bias loop (the DAC into vb, Qref through Rref, Cdec on vb) shows no
peaking on the extracted core at tt, slow_hot and fast_cold: the ``bias_loop``
row of ``signoff/core.toml`` reads 0 dB.

Cases from the review of the mount and of the plan for the decks
----------------------------------------------------------------

The mount was reviewed on the extracted core, and the plan for the decks was
reviewed against ngspice's own sources for the sp analysis and the port
source. The cases below are those that the move to plain decks answers. The
others of that review, on the Cbyp bank's inductance, the grounds, the RF
bonds, the ratings and large signal, are answered in the next section.
Figures are from the benches named in the last column,
on the extracted core, in the run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H6
     - CI took 1880 s against 1800 s before the band and the drawn blocks add
       runs: testmode 3612 CPU s (25 transients through the register), whole
       1933, trim 1348, startup 761, mount 663, iip3 524 (the longest run).
     - major
     - testmode loads only the two frames its figures need and steps at most
       20 ns; whole reads the tone over 24 cycles after a 10 ns lead with
       breakpoints only in the tone; iip3 reads its products by fft over one
       100 ns period; the mount's stability cases are a short deck of their
       own (H7, P10).
     - The CPU seconds of every bench in the README, from the run folders, and
       the times that ``.ci/run`` prints for each configuration.
   * - H7
     - Ten of eleven benches were Python commands writing decks as strings,
       with S-parameters and the noise figure formed in Python from ac sweeps.
     - major
     - Every transistor bench but the trim search and the model is a plain
       deck in ``benches/``. The code search is one file,
       ``benches/search.inc``, which every deck with a search and both
       commands include. RF figures come from ngspice's sp analysis on port
       sources, and lna_sp prints the .noise estimate and the sp analysis's NF
       side by side.
     - ``tests/test_trim.py`` (the search on a stand-in, its target against
       ``make size``, its inclusion by the trim bench); ``nf_db`` and
       ``nf_sp_db`` of lna_sp at the five corners.
   * - H8
     - The noise match was not reported: NF sat 0.22 dB above NFmin at tt
       (abs(Gamma_opt) 0.34).
     - minor
     - lna_sp prints NFmin, Rn, Gamma_opt and NF - NFmin at 2.45 GHz, and the
       datasheet tabulates them at the five corners. One attempt to move
       Gamma_opt is recorded in the next section.
     - Datasheet, Noise match at 2.45 GHz; ``tests/test_table.py``.
   * - P6
     - A port source is noiseless, so the old formula, which subtracts the
       source's noise, reads -4.6 dB at tt.
     - major
     - With port sources F = 1 + inoise^2 / (4 k 290 K 50 ohm), nothing
       subtracted.
     - ``tests/test_deck_noise.py`` runs lna_sp's own lines on a matched pad
       of power loss 4: 5.33, 6.13 and 6.73 dB at -40, 27 and 85 C.
   * - P7
     - The sp analysis refers NF, NFmin and Rn to the circuit temperature.
     - major
     - The deck takes them to 290 K by F290 = 1 + (Fsp - 1) T/290 and Rn
       T/290.
     - The same pad test for ``nf_sp_db`` and ``nfmin_db``, and Rn in
       proportion to the pad's temperature; ``nf_sp_db`` equals ``nf_db``
       within 0.0002 dB at the five corners.
   * - P8
     - A fixed frame file would judge the slow and fast corners at the wrong
       bias, and a search on the register's deck climbs to code 31.
     - major
     - whole and testmode search on static pins with ATEST forced through
       its 100 ohm, then load the code found through the register, the
       frame's bits formed in the deck from the code. Each prints
       ``code_loaded`` beside ``code`` and gives no figure when they differ.
     - ``whole`` and ``testmode`` at every corner; a forced wrong code voided
       the run.
   * - P9
     - A port source keeps its z0 in a transient, so the kicks' open ports
       would be 50 ohm.
     - major
     - The port sources reach the pads through 1 mohm links, opened to 1e12
       ohm for the kicks, which run on plain elements.
     - ``mount`` prints each port's current during each kick (below 1e-12 A).
   * - P10
     - 1500 s is out of reach while two faults rerun the long mount deck.
     - blocker for the budget
     - ``mount_stability`` holds the code search and mu over 0.1 to 20 GHz
       with every bond at 0 and 1 nH, and the mount faults aim at it. The long
       deck keeps NF, S21, S11 and the kicks.
     - Faults ``decoupling_undamped`` on ``mount_stability`` (mu -0.41 to
       -0.67 at the five corners in the signoff run of 4ffcc8b), and
       ``vssrf_strap`` and ``shunt_coil_on_vssrf`` on the same deck's short
       mount; the times in the README.

The completed mount
-------------------

The mount's review asked for the bank's inductance, the RF bonds, a mount
short of pads, the grounds decided by runs, an attempt at the noise match and
the evidence behind the integration figures. Figures are from ``signoff sim``
on the extracted core unless a line says schematic, with the circuit of this
release (Ls 0.38 nH, the shunt coil on VSS).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The 21 plates of the Cbyp bank and their return to the VSSRF pads were
       modelled as 0.05 ohm and 10 fF. 0.2 nH more between ed and Rbyp gave
       S11 -8.99 dB and S21 15.18 dB at fast_cold with 0.75 nH bonds.
     - major
     - The bank is floorplanned behind the pad row, fed along its width from
       the core's edge, with Metal5 straps to the four VSSRF pads. Its path's
       partial inductance, 68 pH by Grover's formulas summed over filaments,
       is ``lbank`` in the netlist. Ls was re-centred on the complete mount
       (0.38 nH, see H3).
     - ``layout/bank.py`` and ``tests/test_bank.py`` (Grover's bar, series
       and parallel pieces, the netlist's value); the mount rows with the
       bank at 68 and 136 pH: at fast_cold with 0.75 nH bonds S11 -13.86 and
       -13.30 dB, S21 17.24 and 16.66 dB.
   * - H2
     - The split ground carried nothing that a row showed, and strapping it
       made the mount slightly better.
     - major
     - Decided by runs on the complete mount. With VSSRF strapped on the die
       (the fault's runs in the signoff run of 4ffcc8b) mu over the gain band
       reads 1.020 or more on the reference mount and 1.017 or more on the
       mount short of pads, where the strapped part still has two ground
       wires. A part with the grounds joined has one ground port, and so one
       wire on the short mount, which the emitter current shares with the
       shunt coil and the decoupling: mu falls to 0.49 (fast_cold) to 0.91
       (slow_hot), schematic. With VSSRF on its own wire mu over the gain
       band is 1.019 or more. VSSRF stays, and returns only the Cbyp bank.
     - Rows ``mount_short_stability`` and
       ``mount_short_stability_gain_band``; schematic case
       ``grounds_joined``. The strap fault is not caught, because a strapped
       part still has two ground wires; it is a listed miss in
       ``signoff/pending``, and ``shunt_coil_on_vssrf`` is the slip that the
       short mount's rows catch.
   * - H3
     - The mount left out the RF bonds and their coupling to the ground bonds
       beside them.
     - major
     - Both RF bonds (0.25 to 0.75 nH with the others) and their couplings
       are in ``benches/mount.inc``, and the ports sit at the bonds' board
       ends. The coupling puts -wT M in series with the input (about 11 ohm
       at 0.5 nH), so Ls rose to 0.38 nH, and the board needs no match. The
       datasheet gives the pad impedance at 2.4, 2.45 and 2.5 GHz.
     - The mount rows: S11 at most -11.79 dB (slow_hot, 0.75 nH), S21 at
       least 14.69 dB (slow_hot, bank at twice its estimate); ``zpad_re`` and
       ``zpad_im`` of the mount deck.
   * - H3a
     - Found with H3: on one 1 nH bond a port, mu -1.00 at 0.8 GHz, and 0.962
       at 1.9 GHz on the reference mount at 1 nH with the RF bonds coupled.
     - major
     - The shunt coil returned on VSSRF and carried the emitter's ground
       bounce to RFIN. It returns on VSS with RFIN's diode to ground.
     - Fault ``shunt_coil_on_vssrf`` on ``mount_short_stability`` (mu -1.00
       to 0.04 at the five corners in the signoff run of 4ffcc8b);
       ``doc/failures.rst``.
   * - H4
     - The absolute maximum ratings, the diodes' conduction and the DC
       operating points with test mode on and without VDDD came from runs
       that no bench performs.
     - minor
     - ``benches/ratings.sp`` (``make ratings CORNER=...``) sweeps VDDA and
       the tester's force on ATEST against BVCEO for every npn13G2, sweeps
       the pad diodes, and prints the operating points in both modes and
       with VDDD off, after a power-up ramp and at DC.
     - ``tests/test_deck_ratings.py`` (its crossing, diode and current lines
       on known circuits); the datasheet's ratings cite it.
   * - H5
     - IIP3 was known only at tt, with no compression point, and the input
       rating rested on the ESD diode alone.
     - minor
     - ``make large_signal`` (outside CI) runs ``benches/large_signal.sp``
       once a power, at 25 powers from -40 to +6 dBm side by side, and
       ``benches/large_signal_tones.sp`` for two tones, on the reference mount
       at tt, slow_hot and fast_cold. Each run prints the gain, Q1's
       base-emitter peaks, the pad's peak and the junction peaks of RFIN's
       diodes; ``ganmatch/large_signal.py`` finds the 1 dB compression point
       and the rating from the runs.
     - ``tests/test_deck_large_signal.py`` (the decks' lines on a cubic
       stage), ``tests/test_large_signal.py`` (compression, crossings and
       refused runs); the datasheet's large-signal table. Q1's reverse base-emitter peak, not the diodes, sets the input
       rating: +2.02 dBm at fast_cold, so the rating fell from +4 to +2 dBm.
       IIP3 on the mount is -9.85 (tt), -7.83 (slow_hot) and -12.75 dBm
       (fast_cold).
   * - H8
     - One attempt to move Gamma_opt toward the centre.
     - minor
     - Cex from 8 by 8 to 16 by 16 um with Lg 4.8 nH and Ls 0.42 nH (schematic
       case ``noise_match_cex``). abs(Gamma_opt) went from 0.38 to 0.40 to
       0.30 to 0.32, and NF - NFmin from 0.23 to 0.38 dB to 0.13 to 0.26 dB,
       schematic, at the five corners. NF from 50 ohm fell by at most
       0.05 dB and S21 by 1.3 to 1.5 dB (14.05 dB at slow_hot). Not adopted:
       the gain is worth more than the noise match, and Rbyp's reactance,
       which the base coil tunes out for Zin but not for Zopt, is its cause.
     - ``make case CASE=noise_match_cex BENCH=lna_sp CORNER=...`` against
       lna_sp with ``--schematic``.

Register sequences found by the logic testbench
-----------------------------------------------

The self-checking testbench (``rtl/tb/ganmatch_ctrl_tb.sv``) found no fault in
the register, but it settled four sequences that the plan leaves open. The
bench holds each of them as written here.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Sequence
     - Behaviour, and how the bench judges it
   * - Reset while mode 01 is held
     - The asynchronous reset opens the path gate and closes the dump at the
       same instant, with no dead time. The reset state needs this, so the
       bench exempts reset from the break-before-make check. A tester should
       reset only with the register in a dump mode.
   * - LOAD on the edge where a dead time ends
     - The decode works from the mode held before the edge, so the old target
       can close for one cycle after a new mode is loaded. Both closings still
       follow two open cycles. The tester never loads there, and the bench
       accepts a closing asked for by the mode before or after the edge.
   * - Changes among 00, 10 and 11
     - All three select the dump, so the dump stays closed and no dead time
       is taken. Reloading the same mode leaves both gates alone.
   * - Shift register after reset
     - It clears, so SDO reads 0 until seven bits are shifted in.

