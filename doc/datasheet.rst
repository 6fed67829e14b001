ganmatch datasheet
==================

ganmatch is a 2.45 GHz low-noise amplifier for a short-range receiver on IHP
SG13G2. A cascode npn13G2 stage with inductive emitter degeneration and a
series base coil sets the noise match and the 50 ohm input match together. The
input transistor runs at its noise-optimal collector current, proportional to
absolute temperature, from a self-biased delta-VBE reference through a 5-bit
trim DAC and a bias mirror. A serial register on the 1.2 V logic supply holds
the trim code and a production test mode, in which a 1:50 replica of the input
transistor sends its current to the analog test pin.

Design
------

::

   VDDA ─┬───────────────┬──────────────────────────────┬──── Ld ‖ Ct ‖ Rq ──┬── Cout ── RFOUT
         │               │                              │                    │
     ptat_ref ──vbp──► trim_dac ──Idac──► bias_mirror   │  Q2 cascode (Vcas)◄┘
     (ΔVBE/R, start-up)   ▲ t[4:0]          Qref, VB     │  Q1, 100 units, Cex
                          │                 │ Rfeed ─────┼──► base ◄── Lg ◄── Cin ◄─┬── RFIN
                          │                 │            │  emitter ── Ls ── Re ‖ Cbyp   │
   SCLK SDI LOAD RSTN ─► ctrl (VDDD) ─► buffers, level shifters                Lsh + Rsh to VSS
                                            │       50·Rfeed ──► Q3 replica + Q4 cascode (Vcas_t)
                                            └──► test_mux: Q4 collector ─► ATEST, or ─► VDDA

- Q1 is 100 npn13G2 units of Nx = 1 at about 50 uA each, so rb is about 1 ohm
  (0.95 ohm at tt in the model bench of the release run).
  Cex (97 fF) tops up its base-emitter capacitance, Lg (3.6 nH) and Ls
  (0.3 nH) set the input match, and a damped 15 nH shunt coil at RFIN keeps the
  stage stable below the band.
- Re (60 ohm, a 4-by-4 group) degenerates Q1 by about 11 VT at DC and is
  bypassed by 59 pF. The replica Q3 (2 units) and the reference transistor Qref
  (4 units) carry 50 and 25 times Re and Rfeed, so the three share one current
  density and one base-current drop.
- The trim DAC gives Idac = Iu (48 + code), and the bias mirror sets Q1's
  current to 25 Idac. Iu is proportional to absolute temperature, so after one
  trim at 27 C the collector current follows Ic(T) = Ic(27 C) T / 300.15 K.
- The output tank (Ld 1 nH, Ct 3.4 pF, Rq 252 ohm) has a loaded Q of about 3.2,
  and Cout with Ct matches it to 50 ohm.
- The core (Q1 to Q4, the DAC and the mirror) is drawn (306 by 197 um). The
  coils, Cin, Cbyp and the tank stay outside it.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Port
     - Supply
     - Function
   * - RFIN, RFOUT
     -
     - 50 ohm RF ports, AC coupled by MIM. RFIN has a DC path to VSS through
       the shunt coil.
   * - VDDA
     - 1.71 to 1.89 V
     - analog supply
   * - VDDD
     - 1.08 to 1.32 V
     - logic supply
   * - VSS
     -
     - common ground and substrate
   * - ATEST
     - VDDA
     - test pin, forced by the tester at 1.4 to 1.6 V, sinks Ic/50 in mode 01
   * - SCLK, SDI, LOAD, RSTN
     - VDDD
     - serial load, asynchronous reset (low)
   * - SDO
     - VDDD
     - serial readback

Register
--------

The register shifts on the rising SCLK while LOAD is low, most significant bit
first, and updates on the rising SCLK that sees LOAD high. SDO is the bit shifted
in seven cycles before. A mode change opens both test-mux gates for two SCLK
cycles before the new one closes, so the tester gives four more SCLK cycles
after LOAD. The routed register meets its timing at 10 MHz with the tester
moving SDI and LOAD a quarter period after SCLK falls (flow bench, release
run).

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 68

   * - Bits
     - Field
     - Reset
     - Function
   * - 4:0
     - trim
     - 10000
     - DAC code, Idac = Iu (48 + code)
   * - 6:5
     - mode
     - 00
     - 01 replica to ATEST; 00, 10 and 11 replica to VDDA

The tester trims at 27 C and 1.80 V. In mode 01 with ATEST at 1.5 V it finds
by successive approximation the highest code that keeps 50 times the pin
current at or below the target, and keeps that code or the next, whichever is
nearer. The target is 5.04 mA (``make size BETA=100 RS=50 F=2.45e9``). ATEST must be forced
only once VDDA is up: with VDDA off, a tester holding ATEST at 1.5 V drives
4.6 to 5.9 mA into the pin. A reset should be given only with the register in
a dump mode, because it closes the dump at once with no dead time.

Electrical characteristics
--------------------------

The specification's rows are judged by ``signoff run signoff/ganmatch.toml`` at
five corners: tt (1.80 V, 27 C), slow_cold (ss, 1.71 V, -40 C), slow_hot (ss,
1.71 V, 85 C), fast_hot (ff, 1.89 V, 85 C) and fast_cold (ff, 1.89 V, -40 C),
with worst-case resistors and capacitors at the slow corners and best-case at
the fast ones. The RF rows are taken at the code that the 27 C trim picks (16
at tt, 25 at the slow corners, 8 at the fast ones). The drawn core is
simulated as extracted (capacitance only) with the other blocks as schematics.
The schematic columns come from ``signoff sim signoff/ganmatch.toml lna_sp
--schematic`` at each corner. The DC rows are the same on both views, because
the extraction adds only capacitance. The noise figure is a ``.noise``
estimate referred to 290 K.

.. include:: electrical.rst

Model
-----

``model/ganmatch.va`` is a Verilog-A model of the whole amplifier, compiled
by OpenVAF. It holds the input network (Cin, the damped shunt coil, Lg with its
loss, Cex, rb and Q1's Cbe = cje + tf Ic), Q1 as an exponential junction with
collector and base shot noise, the parasitic pnp of VBIC, Ls and Re behind
Cbyp, the cascode Q2 with its resistances, noise and a soft saturation, and
the output tank and match. Its bias follows the DAC, Ic = Iu (T / 300.15 K)
(fixed + code) 25. The model bench (``model``) fits it at each corner from
the transistors: Q1's and Q2's operating point at the trimmed code and at code
0, the kit's passives at the corner, the wire capacitance of the extracted
core, and the DAC's current against code at 27 C, from which Iu and the fixed
part are fitted. It then simulates the model and the transistors side by side.

The model against the transistors at each corner, from the model bench of
the release run (``signoff run signoff/ganmatch.toml --release``), on the
extracted core. The NF error is the row ``model_nf`` (at most 0.4 dB). The S21
error is the largest difference over 2.4 to 2.5 GHz, and the Ic error the
largest over codes 0, 8, 16, 24 and 31 of the model, fitted at 27 C, against
the transistors at the corner.

.. list-table::
   :header-rows: 1
   :widths: 16 8 13 13 12 13 12 13

   * - Corner
     - Code
     - NF, transistors (dB)
     - NF, model (dB)
     - NF error (dB)
     - S21, transistors (dB)
     - S21 error (dB)
     - Ic error (%)
   * - tt
     - 16
     - 1.126
     - 0.990
     - 0.136
     - 18.81
     - 1.06
     - 0.01
   * - slow_cold
     - 25
     - 0.995
     - 0.818
     - 0.177
     - 17.65
     - 1.23
     - 0.06
   * - slow_hot
     - 25
     - 1.580
     - 1.350
     - 0.230
     - 17.23
     - 1.25
     - 0.72
   * - fast_hot
     - 8
     - 1.207
     - 1.109
     - 0.098
     - 18.61
     - 0.80
     - 0.98
   * - fast_cold
     - 8
     - 0.798
     - 0.723
     - 0.075
     - 18.70
     - 0.90
     - 1.43

The model reads the noise figure 0.07 to 0.23 dB low and S21 0.8 to 1.3 dB
high. The low noise figure is mostly the parasitic base resistance rbp of the
kit's VBIC, whose noise ngspice makes comparable to rbx's, while the model's
rbp behind the parasitic capacitances makes almost none. The high gain goes
with an input match about 12 ohm higher in real part than the transistors',
which suggests that the model's base-emitter capacitance is short of the
transistors' at 2.45 GHz. The fitted fixed part of the DAC reads 48.1 to 48.2
units at every corner, and the model's PTAT current is within 1.43% of the
transistors at every code checked.

The planted fault ``dac_fixed_part`` (the DAC's fixed part drawn with 24 units
instead of 48) moves the model's bias figure: on the schematic at tt
(``make case CASE=dac_fixed_part BENCH=model CORNER=tt``) the fitted fixed
part reads 24.05 units and the trimmed current 4.34 mA at code 31. Without
the fault the release run's model bench reads 48.17 units and 5.04 mA at code
16 on the extracted core. The schematic run without the fault was not made.

Records too long for CI come from the model (``make sweeps``, records in
``doc/sweeps``, failed sweeps listed there too):

- NF and S21 over 2.0 to 3.0 GHz at the five corners.
- Gain compression and third-order products against input power at tt, with
  two tones at 2.445 and 2.455 GHz.
- Ic against code at each corner, beside the transistors at five codes.
- Ic against temperature from -40 to 85 C at the tt code.

Control logic
-------------

The register (``rtl/ganmatch_ctrl.sv``) is checked by two Icarus benches that
the ``logic`` command runs, and it is taken through the kit's OpenROAD flow by
the ``flow`` command. Figures from the release run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Check
     - Result
     - Row
   * - Self-checking testbench: 36021 checks of serial loads (200 random
       frames with a fixed seed and edge words), LOAD timing, SDO readback,
       reset, the four mode codes and break-before-make at every cycle
     - 0 failures
     - ``logic_bench``, at most 0
   * - Reset test, every input unknown until reset: 1984 looks at the 8
       output bits
     - 0 unknown
     - ``logic_reset``, at most 0
   * - Routed register, violations after detailed routing
     - 0
     - ``flow_route``, at most 0
   * - Worst setup slack, slow and fast corners, 5% derate
     - 23.72 ns (slow)
     - ``flow_setup``, at least 0
   * - Worst hold slack, slow and fast corners, 5% derate
     - 0.132 ns (fast)
     - ``flow_hold``, at least 0

The flow uses CORNERS = slow fast with the kit's Liberty (1.08 V, 125 C and
1.32 V, -40 C), and OpenSTA then judges the routed netlist with its parasitics
one corner at a time. SCLK is constrained at 100 ns, SDI, LOAD and RSTN arrive
75 ns after its rising edge, and the outputs drive a level shifter or a pad.
The routed register has 74 cells. The planted fault ``dead_time`` (the new
switch closing on the edge that opens the old one) gives 272 failures in the
testbench.

Curves
------

.. figure:: curves/s_parameters.png

   S21 and S11 of the extracted core at the five corners (signoff run).

.. figure:: curves/nf_frequency.png

   Noise figure of the model over 2.0 to 3.0 GHz, with the transistors' noise
   figure at 2.45 GHz (make sweeps and the model bench).

.. figure:: curves/ic_code.png

   Collector current against code: the model over every code and the
   extracted transistors at five codes (make sweeps, from the model bench).

.. figure:: curves/ic_temperature.png

   Collector current of the model against temperature at the tt code, with
   its PTAT target (model, make sweeps).

.. figure:: curves/compression.png

   Gain and third-order products against input power at tt (model, make
   sweeps).

.. figure:: curves/startup.png

   Reference current after VDDA passes 1.71 V (extracted core, signoff run).

.. figure:: curves/testpin_mismatch.png

   Test-pin error of 20 mismatch samples at tt (extracted core, signoff run).

Layout
------

.. figure:: core_layout.png

   The drawn core, 306 by 197 um: the Q1 array with the replica and Qref at
   its centre, the DAC's PMOS array, Re and the feeds, Cex.

.. figure:: flow_routed.png

   The control register after the kit's OpenROAD flow (74 cells).

Known limits
------------

- The locked stability row sits at 1.0001 at 0.1 GHz at every corner, where
  the output is a nearly lossless coil. Over the band with gain mu is at
  least 1.011.
- The stretch IIP3 reads -12.41 dBm at tt (extracted, release run), 0.4 dB
  short of -12 dBm. The model gives -13.2 dBm (make sweeps).
- The reference's delta-VBE pair runs at 0.56 to 0.63 V of VBE at fast_hot,
  below the npn13G2 model's 0.65 V. A schematic case at four times the
  density moved the trimmed current at fast_hot from 1.09% to 0.43%.
- With VDDA off, ATEST must not be forced (4.6 to 5.9 mA flow into the pin).
- A reset closes the dump switch at once, without the dead time of a mode
  change.
- The model's noise figure is 0.07 to 0.23 dB below the extracted
  transistors', and its S21 0.8 to 1.3 dB above (model bench, release run).
- The noise figure is a ``.noise`` estimate, and the extraction holds no wire
  resistance. The resistances that set the replica's and Qref's ratios are
  matched by construction and computed from the drawn widths.
