Design failures
===============

Each entry is a failure met while designing, with its cause and its fix.

LNA input unstable below the band
  Symptom: mu fell to -1.1 and abs(S11) reached 1.21, with a negative input
  resistance from 0.2 to 1.65 GHz. Cause: below the series resonance of Ls and
  Cbyp the emitter looks capacitive, and Q1 turns that into a negative input
  resistance. A larger Cbyp or a resistor in series with it did not help. Fix:
  a 15 nH shunt coil at RFIN damped by 30 ohm of rppd, which costs about 0.1 dB
  of noise figure.

Input match off centre
  Symptom: the real part of Zin was 18 ohm in band. Cause: Cbyp cancelled part
  of Ls. Fix: Cbyp raised to 59 pF and Ls to 0.3 nH.

Q1 out of its range at slow_hot
  Symptom: VCE(Q1) of 0.35 V with Vcas at 0.94 VDDA. Cause: the drop on Re is
  largest at slow_hot (0.38 V), not at slow_cold. Fix: Vcas at 0.99 VDDA and 6
  units in Q2, whose lower VBE gives Q1 0.46 V.

Test pin outside 3% on one mismatch seed
  Symptom: one of 20 seeds read -4.2% with a single Re unit under Q1. Cause:
  that unit was 2.7% low, and a single segment carries its whole spread into
  the replica ratio. Fix: Re as a 2-by-2 group of unit segments (worst seed
  -2.2%).

Transmission gates too resistive
  Symptom: the path gate dropped 46 mV at 0.1 mA with a 40 um PMOS, the dump
  gate 95 mV at 10 um. Cause: the thick-oxide PMOS is weak and body-biased at
  1.4 V. Fix: 160 um for the path PMOS and 40 um for the dump PMOS, whose
  leakage stays below 1 nA at fast_hot.

Start-up fault not caught
  Symptom: with the start-up transistor disabled the reference still started
  on every ramp. Cause: its loop gain at low current was about 8, so leakage
  alone started it. First fix: a shunt of 40 diode-connected units over seven
  Rfeed segments on the pair's base, which brought the low-current loop gain
  to about 0.75. That made the zero state stable on purpose, took 18% of the
  pair's current through a path that is not PTAT, and ran furthest below the
  model's VBE range, so it was removed again. Without it the reference now
  holds its zero state in our runs anyway (every ramp at tt with the start-up
  transistor's gate on its source ends at 0 A), and the start-up stays.

Reference off centre without the shunt
  Symptom: the tester's code moved from 16 to 11 at tt, with the untrimmed
  current 8% high. Cause: the shunt no longer took its share of the pair's
  current. Fix: XRP from 11.8 um to 12.8 um, which puts the code back at 16.

Start-up slow with the DAC load
  Symptom: injecting the start-up current into the pair's base left Q2 to
  discharge about 90 PMOS gates on vbp. Fix: the start-up NMOS pulls vbp
  directly.

Operating point lost in the code search
  Symptom: one code in 32 fell back to a transient operating point and read
  the wrong current, and the search took two minutes. Cause: the long series
  chains of rppd segments gave a singular matrix during gmin stepping, and
  each fresh operating point started from scratch. Fix: a 1 Tohm shunt on
  every node (``rshunt``) and a DC sweep of the code, so each point starts from
  the last one (27 s for the whole ``lna_sp`` bench at tt).

Serial register loaded the wrong word in the whole-circuit benches
  Symptom: the register held code 0 (or 19 for 5) after a serial load, while
  the RTL alone loaded the right word. Cause: the analog-to-digital bridge had
  a dead band, so each rising SCLK passed 0 to X to 1 and Icarus saw two
  rising edges. Fix: a single threshold at VDDD/2.

Register unknown after reset in the benches
  Symptom: the break-before-make enables stayed unknown. Cause: RSTN was low
  from time zero, so the asynchronous reset never saw a falling edge in
  simulation. Fix: the tester holds RSTN high, then pulses it low after VDDD
  is up, as a production tester does.

Testmode transient stopped at slow_hot
  Symptom: "timestep too small" in the reference's pair when the mux switched
  back to the dump. Fix: Gear integration in the testmode and startup benches.
  With the shunt removed from the reference the same stop came back at
  slow_hot, at 16.6 us. Tighter tolerances did not help; a 2 ns cap on the
  time step did, at twice the run time.

Testmode transient stalled when the pin opened at fast_cold
  Symptom: "timestep too small" in Q4 as the tester's relay opened, first from
  0.9 V and then from 1.5 V. Cause: the bench left the pin with no capacitance,
  so Q4's collector had only its wiring to move as its current went to zero in
  the cold. Fix: the bench carries the load board's 5 pF on ATEST, and the
  relay opens from 1.5 V after the 0.9 V case. The same stall then hit the
  reference's pair at fast_hot when the relay closed again in 100 ns, and Q3
  on one mismatch seed at tt as it opened: a conductance ramped linearly
  still falls through its last decades in picoseconds. The relay now sweeps
  its conductance in decades over 1 us, from 10 S to 1 pS.

Register not found in a checkout with capitals in its path
  Symptom: the whole and testmode benches stopped with "ctrl.vvp: Unable to
  open input file", naming the path in lower case. Cause: ngspice lowercases
  the deck outside .include lines, d_cosim's argument too. Fix: each run
  folder gets a copy of the compiled register, and d_cosim names it with no
  folder.

Test pin spread too wide for four sigma
  Symptom: 20 mismatch seeds at tt passed with -2.26%, but their sigma of
  1.04% put one part in about 250 outside 3%. Cause: runs with each kind of
  mismatch alone split it into the replica's HBT area (0.9%) and the
  resistors (0.5%). Deeper emitter degeneration was not possible, because
  Vcas already sits at 0.99 VDDA and Q1 has 0.46 V at slow_hot. A larger Rfeed
  degenerated the replica too, but moved the trim at slow_hot by 0.6%. Fix:
  Q1 as 100 units against 2 replica units at the same density, which halves
  the area term, and Re under Q1 as a 4-by-4 group, which halves the
  resistors' term. Over 100 seeds at tt (DC) the sigma is 0.55% with a mean
  of +0.27%.

Input match moved by the extraction
  Symptom: S11 rose from -16.7 dB to -13.9 dB at tt and to -10.7 dB at
  slow_hot once the core was extracted. Cause: 76 fF from b1 and 88 fF from e1
  to ground in the drawn arrays. Fix: Lg from 3.9 nH to 3.6 nH (Cex had
  already gone from 20 um to 8 um with the 100-unit Q1), which gives -11.4 dB
  at slow_hot.

Planted DAC fault lost once the core was drawn
  Symptom: the patch to circuits/trim_dac.sp no longer reached the
  simulation, because the benches take the DAC from the extracted layout,
  and the layout script refuses a schematic whose unit count differs from
  the drawing. Fix: the fault draws the short fixed part in both views, and
  its entry rebuilds the layout.

Start-up bench read half of Qref
  Symptom: the conducting state read 101 uA against 202 uA at tt. Cause: the
  bench probed two named Qref units after Qref grew to four. Fix: the bench
  finds Qref's units in the netlist it is given, schematic or extracted.

Trimmed current off its PTAT target at the slow corners
  Symptom: after the 27 C trim the current was 2.3% high at slow_cold and
  2.8% low at slow_hot, and 20 mismatch samples at slow_cold reached 4.66%.
  Cause: the reference current rose less than PTAT, because XRP (rppd, +170
  ppm/K) grows with temperature and the base currents drawn from the DAC move
  with beta. Fix: part of XRP is rhigh (-2300 ppm/K, w=2u l=0.5u), with the
  rppd part shortened to 11.1 um. The worst trimmed error is 1.5% (fast_cold)
  and 2.19% with mismatch.

Start-up transient stopped at slow_hot
  Symptom: "timestep too small" in a core HBT during the 10 us ramp at
  slow_hot, on the extracted core. Fix: reltol of 1e-4 and 100 iterations a
  step in the ramped run (a 10 ns step cap also passed, at four times the run
  time for the long ramps).

Model gain 7 dB above the transistors
  Symptom: the first Verilog-A model read S21 of 25.7 dB against 18.8 dB at tt,
  with S22 near 0 dB, and a 1 ohm Rq across the tank only halved the output.
  Cause: OpenVAF gave a wrong small-signal result for Q2's soft saturation,
  first with max() as the floor of VCE and then with tanh() of a square-root
  floor; a plain SPICE tank and the same tank in Verilog-A alone agreed. Fix:
  VCE is floored by a soft-plus, and Q2 gained its emitter and base
  resistance. The model now reads 0.7 to 1.3 dB above the transistors.

Model noise figure 0.2 dB below the transistors
  Symptom: with Q1, the coils and the feeds alone, the model read 0.13 to 0.23
  dB low. Cause: Q2's six units make 0.05 of noise factor through the
  capacitance at the cascode node, and the kit's VBIC adds noise of its
  parasitic base resistance rbp comparable to rbx's. Fix: Q2's base
  resistance, base shot noise and emitter resistance are in the model, and
  the parasitic pnp's capacitances and rbp sit around Q1 as in VBIC. The rbp
  noise still reads about a hundred times lower in the model, and the model
  stays 0.07 to 0.23 dB below the transistors.

Model bench slow at slow_hot
  Symptom: the model bench took over 4 minutes at slow_hot, against 50 s at
  tt. Cause: a 32-point code sweep in normal mode at 85 C needed dynamic gmin
  stepping at most points. Fix: the transistors' current against code is taken
  at five codes (0, 8, 16, 24 and 31), 74 s at slow_hot.

CI over its 30 minutes
  Symptom: with the model, logic and flow benches added, the whole sign-off
  took 2367 s on 8 cores (spec 1687 s, faults 679 s). Cause: the trim search
  stepped all 32 codes in one DC sweep, about 1 s a point on the whole circuit
  and 2 s with mismatch at the slow corners, in every trim, lna_sp, iip3 and
  whole run and in both trim faults. Fix: the tester's search is a successive
  approximation of five operating points and two more for the nearer code,
  which picks the same code as the sweep (tests/test_trim.py) and cut a trim
  run from 30 to 17 s at tt and from about 45 to 18 s at slow_hot. The model
  bench keeps the sweep, because it fits the DAC's current at every code.
  The release run that followed took 1810 s (spec 1146 s, faults 662 s). Its
  faults ran side by side with two workers each, so the start-up fault's 20
  runs, five of them 1 ms ramps of 160 to 200 s with a 40 ns step cap, took
  most of the 662 s. The ramped start-up run now steps at up to 200 ns and
  holds 40 ns only from 1 us before t0 by breakpoints. It gives the same
  settling figures at all five corners. A 10 us step (a hundredth of the
  ramp) and a 1 us step stopped the 1 ms ramp at fast_hot under the start-up
  fault with "timestep too small" in the reference pair, which sits near zero
  current there.

Shared ground on the mount
  Symptom: with 0.1 nH in series with VSS alone, S11 rose to -6.9 dB, S21 fell
  to 12.3 dB and mu reached -1.98 at 2.73 GHz (tt, code 16); 0.2 nH put abs(S11)
  above 1 in band. Cause: the shunt coil, Cbyp, the decoupling and the tank's
  de-Q resistor all returned to VSS, so the load current came back from the
  board through the input loop's bond. Fix: the input loop (Cbyp, the shunt
  coil, RFIN's ESD diode) has its own port VSSRF on four pads, Ls counts their
  bonds, and the mount bench holds the RF rows with every pad on its bond.

Supply bonds in the feedback path
  Symptom: with VSSRF on its own pads, the first mount runs (tt, every bond at
  0.5 nH) read mu -0.89 at 1.3 GHz, and with the supply resonance damped, mu
  0.94 near 3.5 GHz on 1 nH bonds. Bonds on VSS alone, or on VDDA alone, left
  mu at 1. Cause: the undamped decoupling resonated with the VDDA and VSS bonds
  near 1.3 GHz. Once damped, the tank's RF current still returned through the
  decoupling into VSS, and VSS also holds Q2's base bypass, so Q2's base and
  Q1's collector moved with the output current, and Q1's collector-base
  capacitance fed that to the input. Moving Q2's bypass to VSSRF instead made
  Q2 unstable near 11 GHz, with bond inductance in its base loop. Fix: the
  decoupling sits behind 30 ohm, so the tank's current returns through the
  VDDA pads, and VSS carries no RF. The undamped decoupling is kept as the
  planted fault ``decoupling_undamped``.

Negative input resistance below the band
  Symptom: with the shunt coil removed, Q1's input resistance read -147 ohm at
  0.25 GHz and stayed negative from 0.2 to 0.95 GHz (tt, ideal ground), and
  the shunt coil's 30 ohm alone held mu above 1. Cause: below the Ls-Cbyp
  resonance the emitter looks capacitive, and with Q1's current gain that is a
  negative resistance at the base. Fix: Cbyp grew from 7 to 21 plates (177
  pF), so the resonance sits lower, and 3 ohm in series with the bank makes
  the emitter lossy where beta is still partly real. With 59 pF it took 10
  ohm, at about 0.5 dB of NF. The shunt coil lost its damping resistor, and
  Lg went from 3.6 to 5.4 nH for the reactance that the bypass resistor adds.
  Ls stays 0.3 nH, because the VSSRF bonds add 0.08 to 0.24 nH on the mount
  (0.35 nH read S11 -9.8 dB at fast_cold with 0.75 nH bonds).

Mount deck's first run
  Symptom: the first run of the mount deck stopped with "miss_low equals
  what?" and wrote files named forward_ and kick_. Cause: a vector made by let
  belongs to the plot of the last analysis, so the target was gone after the
  first op, and ngspice reads $case.txt as one variable named case.txt.
  Fix: the target is a variable (set), and the files take no extension.

Strap between the grounds not caught
  Symptom: the planted slip that joins VSSRF to VSS on the die leaves every
  mount row met. With Ls at 0.35 nH (``make case CASE=vssrf_strap
  BENCH=mount``, schematic) it read mu 1.00007 and S11 -13.3 dB at tt and S11
  -8.80 dB at fast_cold; with the final 0.3 nH, in the CI run of 737b670, mu
  at least 1.000057, S11 at most -12.7 dB and a kick ratio at most 0.032 at
  every corner. Cause: with the decoupling
  damped, the tank's RF current returns through the VDDA pads, so little RF
  current crosses the strap. Fix: none in the design, which would have to be
  made worse to show it. The strap stays a planted fault and a listed miss,
  and the undamped decoupling is planted as well, which the mount bench
  catches at every corner (mu -0.93 to -0.98, kick ratio 0.23 to 1.41, CI run
  of 737b670).

CI over 1800 s with the mount bench
  Symptom: the first clean-clone CI run with the mount bench took 2023 s
  (spec 1320 s, faults 655 s), with other runs of ours on the machine. The
  mount deck at slow_hot took 430 s and started last, and its two faults
  rerun it at every corner. Cause: every ac, noise and tran analysis makes its
  own operating point, which needs gmin stepping at the hot corners (about
  10 s each at slow_hot), and the deck made 17 of them, with a reset before
  each bond case. Fix: the bonds are altered in place, the band cases drive
  the input alone (S11 and S21 need no reverse sweep), and mu is swept in 100
  MHz steps. The deck then makes 11 operating points, 226 s at slow_hot and
  64 s at tt alone, and CI took 1672 s (spec 1119 s, faults 502 s).

Inner nets of the core not found in the extracted view
  Symptom: the first lna_sp deck stopped on the extracted core with "RHS
  v(xdut.xcore.xlna.casc) invalid", while it ran on the schematic. Cause:
  signoff renames a flat cell's inner nets (x1.n to x1_n) only where the deck
  itself instantiates that cell, and the core sits inside ganmatch, so the
  extracted net kept the name xlna_casc. Fix: Q1's collector, the replica's
  collector and emitter and Qref's emitter are nets of the core's own level
  in the schematic (casc, rep, re3, qref_emitter), which both views name
  alike. The extraction and LVS are unchanged.

Comparison in the control language wrote a file
  Symptom: the gain band of the first lna_sp deck read from -6714 to 19 GHz.
  Cause: in ``let gain = mag(S_2_1) > 1`` ngspice takes ``>`` as a
  redirection, so the vector was written to a file named 1 and the mask was
  never made. Fix: the operators gt, lt, ge and le in every deck and in the
  shared search.

Register dead after the search's operating points
  Symptom: with the search run on the register's deck, the register's outputs
  stayed at 0 in the transient and ngspice printed "This VVP simulation has
  already run and can not be reused". Cause: the Icarus runtime behind
  d_cosim runs once in an ngspice process, in the first analysis that holds
  the register, and neither relays nor a reset revive it. Fix: the whole and
  testmode decks search on static pins with the register left out by
  ``.if (serial == 0)``, then take the code with ``alterparam`` and ``reset``,
  which keep the run's mismatch draw, and load it through the register in the
  transient.

Mount deck crashed after its first kick
  Symptom: the second or third kick of the mount deck ended in a malloc abort,
  a segmentation fault or a bus error at fast_cold, slow_hot and fast_hot.
  Cause: in ngspice-45 the coupled bonds' mutual inductors free their
  bookkeeping without clearing the inductors' pointers to it, and every
  analysis after a transient writes through those pointers (valgrind found
  4728 errors in that sequence). Saving the port source's current in a
  transient did the same. Fix: each kick starts with a reset and sets the code
  and the alters again, and the port currents are read from the 1 mohm links
  (``@rlink_in[i]``). The resets cost about 80 s at slow_hot (188 s in all).

Whole bench's gain read low with a breakpoint marker
  Symptom: with breakpoints every 10, 20 and 40 ps through the tone, the gain
  at tt read 17.701, 17.666 and 17.596 dB, against 17.740 dB with a plain 5 ps
  step cap. Cause: each breakpoint restarts the integration at first order,
  which damps the tank. A step cap over the whole 7.7 us run was far too slow.
  Fix: none needed for the row (13 dB). The deck keeps 10 ps, 0.035 dB low,
  and the old PWL tone read 0.053 dB low.

RF bonds' coupling took S11 past the stretch at the board
  Symptom: with RFIN's and RFOUT's bonds in the mount deck, each coupled to its
  neighbours by k = 0.3, and Ls re-centred on the bank's 68 pH at 0.23 nH,
  S11 at the board read -7.9 dB (fast_cold, every bond at 0.75 nH, 2.4 GHz).
  Cause: Q1's emitter current flows out through
  the VSSRF bonds on both sides of RFIN, against the input current, so their
  mutual inductance M puts -wT M in series with the input. At 0.5 nH that is
  about 11 ohm off Re(Zin): 44.4 - j29.8 ohm at the pad became 33.5 - j19.1
  ohm at the bond's board end (fast_cold). The real part then falls as the
  bonds grow, where the VSSRF bonds alone would raise it. These figures come
  from a trial copy of the mount deck with Ls stepped and the ports at the
  bonds' board ends (``signoff sim`` at the five corners, extracted core, on
  the tree between 33f85a1 and 4ffcc8b; the trial deck was not kept).
  Fix: Ls 0.38 nH.
  A series board inductor (0.3 nH) and an L-section (1.5 nH, 0.6 pF) were
  tried first; they centred fast_cold and slow_hot only at a cost of 0.1 to
  0.2 dB of NF, and with the shunt coil on VSS (below) the board needs no
  match at all.

Shunt coil shared the emitter's ground bond
  Symptom: on a mount short of pads (one bond a ground or supply port) at
  1 nH, mu read -1.00 at 0.8 GHz at fast_cold with S11 above 0 dB, and on
  the reference mount with 1 nH bonds and the RF bonds coupled, 0.962 at
  1.9 GHz (``mount_stability`` and a trial copy of it, ``signoff sim`` at
  fast_cold, extracted core, Ls 0.33 nH; the fault ``shunt_coil_on_vssrf``
  reads -1.00 to 0.04 at the five corners in the signoff run of 4ffcc8b).
  Cause: the shunt coil returned on VSSRF. Q1's emitter current
  raises VSSRF by jwL (1 + beta) i_b, about wT L i_b, in phase with the base
  current, and the coil carries that voltage back to RFIN, which turns the
  base's admittance into a negative conductance. Restoring VSSRF's four bonds
  on the short mount left 0.60 at 1.9 GHz, and removing the RF bonds'
  coupling cleared only the reference mount. Fix: the shunt coil and RFIN's
  diode to ground return on VSS, which leaves VSSRF to the Cbyp bank alone.
  Both mounts then hold mu over the gain band at 1.018 or more (signoff run
  of 4ffcc8b, extracted core). The planted
  fault ``shunt_coil_on_vssrf`` puts it back.

Split ground with nothing to show for it
  Symptom: strapping VSSRF to VSS left every mount row met and improved S11,
  so the split ground had no row behind it. Cause: with the decoupling damped
  and the shunt coil on VSS, no RF current of the output or the bias crosses
  the strap, and on the reference mount the seven ground bonds in parallel
  are small. Fix: the grounds were decided on the mount short of pads, where
  a part with one ground port has one ground wire. Joined there (schematic
  case ``grounds_joined``), mu fell to 0.49 to 0.91 at the five corners with
  1 nH bonds, against 1.019 or more with VSSRF on its own wire, so VSSRF
  stays. The planted strap still leaves the part two ground wires and is not
  caught; it stays a listed miss.

Noise match moved, gain lost
  Symptom: NF sits 0.18 to 0.34 dB above NFmin, with abs(Gamma_opt) about
  0.35. Cause: Rbyp, seen through Q1's current gain, puts a series
  capacitance in Zin that Lg tunes out, but not in Zopt, which stays
  capacitive and above 50 ohm. Attempt: Cex from 8 by 8 um to 16 by 16 um,
  with Lg 4.8 nH and Ls 0.42 nH for Zin near 50 ohm (schematic case
  ``noise_match_cex``). abs(Gamma_opt) fell from 0.38 to 0.40 to 0.30 to
  0.32 and NF - NFmin from 0.23 to 0.38 dB to 0.13 to 0.26 dB (schematic),
  NF from 50 ohm by at most 0.05 dB, and S21 by 1.3 to 1.5 dB, to 14.05 dB
  at slow_hot (lna_sp with ``--schematic`` at the five corners on 4ffcc8b,
  with and without the case). Not adopted: the gain margin on the mount is
  worth more than the noise match.

Model bench slowed by the bank's inductor
  Symptom: with ``lbank`` added, the model bench took 205 s at tt against
  33 s, all of it in the DC sweep of the code over 0 to 31 that fits the
  DAC (``signoff sim`` of the model bench alone, on 4ffcc8b, on 33f85a1 and
  on copies of 33f85a1 with one change each). Cause: not found. With the inductor's node on ed, where Re, Ls's loss
  and the wire capacitance meet, the sweep converged slowly at every step;
  the same inductor after rwed, or drawn as a coil instance, ran in 32 to
  34 s. Fix: rwed comes first and lbank second between ed and Rbyp, which is
  the same series path. The fast corners stay slow: the same sweep at
  fast_hot took 86 s with Ls at 0.3 nH and over 200 s with Ls at 0.38 nH,
  with nothing else changed, and the model bench took 210 to 265 s at the
  fast corners (265 s at fast_hot in the clean-clone CI run of 77a659b).
  Fix: the transistors' current at each of the 32 codes comes from an
  operating point a code, each starting from the last one, as in the trim
  search, in place of the DC sweep. The DC sweep alone took 210 s at fast_hot
  and the 32 operating points 69 s, with the same currents within 1e-6 (a
  copy of that run's deck, ngspice on this machine); the model bench at
  fast_hot took 110 s with the same figures (``signoff sim``). Why the DC
  sweep converges so slowly at each point is still not known.

Large-signal steps stopped at slow_hot
  Symptom: the large-signal deck stopped at slow_hot at +4 dBm with
  "timestep too small" in a Q1 unit and in the reference's pair. Cause: at
  high drive Q1 is cut off for part of each cycle, and the default
  tolerances also read the gain at tt 0.45 dB higher and Q1's reverse peak 4%
  lower than reltol 1e-4. Fix: the steps from 0 dBm up run at reltol 1e-4
  and itl4 100, set again after each reset. Each corner then took 20 to 27
  minutes of CPU in one run (``signoff sim`` on 71ed4c4), far over the 250 s
  that a run should take.

Large-signal sweep in one run
  Symptom: the deck that swept the power ran 20 to 27 minutes a corner.
  Cause: 25 transients of 25 ns in one run, at about 30 s each below 0 dBm and
  150 to 180 s each at the tighter tolerances from 0 dBm up (a copy of the deck
  at tt, on 77a659b). Fix: the deck runs one power a run, given by signoff
  sim's ``--at power=...``, and ``make large_signal`` runs the 25 powers side by
  side on a fixed grid, with the two tones in a deck of their own;
  ``ganmatch/large_signal.py`` finds the compression point and the rating from
  the runs. On aaf7ca7 the longest run took 245 s (the two tones at
  slow_hot) and the longest single tone 223 s (0 dBm at slow_hot), and the
  three corners 20 minutes on 8 cores, with the same figures to the digits
  that the datasheet gives.

ESD margin read without its table
  Symptom: in the first ``make large_signal`` of the single-tone deck, every
  fast_cold run printed the diodes' margin over their 1 uA voltage as the
  junction peak itself (0.0049 V at -40 dBm), while the same deck, cells and
  start-up file run again printed -0.7718 V, and the rest of each log was the
  same to the digit. Cause: not found; the margin came from a list of the
  diodes' table indexed by a variable in ngspice's control language, the one
  step that differed. Fix: the deck prints each diode's table and junction
  peak as they are, and ``ganmatch/large_signal.py`` finds the margin and the
  current at the peak, with tests on known diodes.

Power-up state with VDDD off found only by a ramp
  Symptom: the ratings deck's DC operating point with VDDD at 0 V read the
  path gate closed, code 31 and 0.125 mA into ATEST at tt, against the
  datasheet's power-up state. Cause: without VDDD the shifters' latches hold
  either state, and a DC solution picks one. Fix: the deck ramps VDDA from
  0 V with VDDD off, which comes up with the dump closed and code 0 at every
  corner (``signoff sim`` of the ratings deck at the five corners on
  4ffcc8b). Its power-up transient stopped at slow_hot on a too-small step
  until it ran at reltol 1e-4.

String comparison in the control language
  Symptom: a trial of the short-of-pads loop never took its short branch.
  Cause: ``if $mount eq short`` is false for every value, with no error,
  because ngspice compares vectors there, not strings. Fix: the mounts are
  numbered and compared with =.
