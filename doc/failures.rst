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
  alone started it. Fix: a shunt of 40 diode-connected units over seven Rfeed
  segments on the pair's base brings the low-current loop gain to about 0.75,
  so the zero state holds without the start-up.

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
