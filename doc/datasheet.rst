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
                          │                 │            │  emitter ─ Ls ─ Re, Rbyp·Cbyp │
   SCLK SDI LOAD RSTN ─► ctrl (VDDD) ─► buffers, level shifters                  Lsh to VSS
                                            │       50·Rfeed ──► Q3 replica + Q4 cascode (Vcas_t)
                                            └──► test_mux: Q4 collector ─► ATEST, or ─► VDDA

- Q1 is 100 npn13G2 units of Nx = 1 at about 50 uA each, so rb is about 1 ohm
  (0.95 ohm at tt in the model bench of the signoff run of 4ffcc8b).
  Cex (97 fF) tops up its base-emitter capacitance, and Lg (5.4 nH) and Ls
  set the input match. Ls is 0.38 nH, the Cbyp bank's path to the VSSRF pads
  adds 68 pH, and VSSRF's bonds add 0.08 to 0.24 nH on the mount. A 15 nH
  shunt coil grounds RFIN on VSS for its ESD diodes.
- Re (60 ohm, a 4-by-4 group) degenerates Q1 by about 11 VT at DC and is
  bypassed by 177 pF in series with 3 ohm. The resistor makes the emitter lossy
  below the Ls-Cbyp resonance, where a capacitive emitter would give Q1 a
  negative input resistance, so the stage is stable with the shunt coil
  lossless. The replica Q3 (2 units) and the reference transistor Qref
  (4 units) carry 50 and 25 times Re and Rfeed, so the three share one current
  density and one base-current drop.
- The trim DAC gives Idac = Iu (48 + code), and the bias mirror sets Q1's
  current to 25 Idac. Iu is proportional to absolute temperature, so after one
  trim at 27 C the collector current follows Ic(T) = Ic(27 C) T / 300.15 K.
- The output tank (Ld 1 nH, Ct 3.4 pF, Rq 252 ohm) has a loaded Q of about 3.2,
  and Cout with Ct matches it to 50 ohm. Its RF current returns through the
  VDDA pads, because the block's decoupling (34 pF) sits behind 30 ohm.
- Q1's emitter current returns through the Cbyp bank on its own ground
  VSSRF, and everything else on VSS, so no inductance on the die or in the
  bonds is common to the emitter and the rest of the circuit.
- The core (Q1 to Q4, the DAC and the mirror) is drawn (306 by 218 um). The
  coils, Cin, Cbyp, the decoupling and the tank stay outside it.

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
     - 50 ohm RF ports, AC coupled by MIM, with the kit's ESD diode pair.
       RFIN has a DC path to VSS through the shunt coil.
   * - VDDA
     - 1.71 to 1.89 V
     - analog supply
   * - VDDD
     - 1.08 to 1.32 V
     - logic supply
   * - VSS
     -
     - substrate, and every return but the input loop's
   * - VSSRF
     -
     - return of Q1's emitter current through the Cbyp bank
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
moving SDI and LOAD a quarter period after SCLK falls (flow bench, signoff
run of 4ffcc8b).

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
nearer. The target is 5.03 mA (``make size BETA=100 RS=50 F=2.45e9``). ATEST must be forced
only once VDDA is up: with VDDA off, a tester holding ATEST at 1.5 V drives
5.2 to 6.6 mA into the pin (supply-order bench, see ATEST with VDDA off). A
reset should be given only with the register in a dump mode, because it
closes the dump at once with no dead time.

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
the extraction adds only capacitance. The RF figures come from ngspice's own
sp analysis between port sources of 50 ohm. The noise figure row is the
``.noise`` estimate, F = 1 + inoise^2 / (4 k 290 K 50 ohm), since a port
source is noiseless. The sp analysis's NF, referred from the corner's
temperature to 290 K, agrees with it within 0.0001 dB at every corner, and
its NFmin, Gamma_opt and Rn give the noise match.

.. include:: electrical.rst

Benches
~~~~~~~

Every transistor bench is a plain ngspice deck in ``benches/``, which
``signoff sim signoff/ganmatch.toml BENCH --corner CORNER`` runs as CI does.
The trim search is written once, in ``benches/search.inc``: the tester's
successive approximation at 27 C and 1.80 V in mode 01 with ATEST at 1.5 V,
against make size's 5.0308 mA. Every deck that runs the part at its trimmed
code includes it, and so do the trim and model commands.

.. list-table::
   :header-rows: 1
   :widths: 16 12 44 28

   * - Bench
     - Form
     - What it runs
     - Figures
   * - ``lna_sp``
     - deck
     - code search, .op, .noise and sp at 2.45 GHz, sp from 0.1 to 20 GHz,
       sp again with the shunt coil lossless
     - ``nf_db``, ``nf_sp_db``, ``nfmin_db``, Gamma_opt, ``rn_ohm``, S21,
       S11, mu, mu over the gain band
   * - ``trim``
     - command
     - the shared search, then Q1's 100 units at 1.71 and 1.89 V and the
       corner's supply
     - ``ic_error_pct``, ``ic_deviation_pct``, code
   * - ``testmode``
     - deck, register in d_cosim
     - search on static pins, then a transient: supplies, reset, the code in
       mode 00 and then mode 01 through the register, ATEST at 1.4, 1.6 and
       0.9 V and open
     - ``error_pct``, ``err_1v4_pct``, Vcas shift, VCE of Q1 to Q4
   * - ``whole``
     - deck, register in d_cosim
     - search on static pins, then a transient: supplies, reset, serial load
       of the code, a -40 dBm tone
     - ``gain_db``, ``idd_ma``, ``code_loaded``
   * - ``startup``
     - deck
     - held conducting state, then the VDDA ramp
     - ``settle_us``
   * - ``iip3``
     - deck
     - code search, two tones at 2.44 and 2.45 GHz, fft of one 100 ns period
     - ``iip3_dbm``
   * - ``mount``
     - deck
     - code search, every bond at 0.25 and 0.75 nH with the bank's path at
       its estimate and twice it, the mount short of pads, the pad impedance,
       kicks on plain elements
     - NF, S21, S11, ``short_*``, ``zpad_re``, ``zpad_im``, ``kick_ratio``
   * - ``mount_stability``
     - deck
     - code search, sp from 0.1 to 20 GHz with every bond at 0 and 1 nH, and
       on the mount short of pads at 0.25, 0.5 and 1 nH, the bank's path at
       its estimate and twice it
     - ``mu_min``, ``mu_gain_band_min``, ``mu_short_min``,
       ``mu_short_gain_band_min``
   * - ``ratings``
     - deck
     - sweeps of VDDA and ATEST against BVCEO, the pad diodes, the operating
       points in both modes and with VDDD off (no row, so not run in CI)
     - ``vdda_at_bvceo_mode00``, ``atest_at_bvceo``, ``dio_*``, currents
   * - ``large_signal``
     - deck, one run a power
     - on the reference mount: one 2.45 GHz tone at the run's power, given by
       ``--at power=...`` (no row, so not run in CI); ``make large_signal``
       runs it at 25 powers from -40 to +6 dBm and finds the compression point
       and the rating from the runs (``ganmatch/large_signal.py``)
     - ``gain_db``, peaks at Q1, the pad and RFIN's diodes
   * - ``large_signal_tones``
     - deck
     - on the reference mount: two tones at 2.44 and 2.45 GHz (no row, so not
       run in CI)
     - ``iip3_dbm``, ``im3_dbc``
   * - ``line``
     - deck
     - .op at VDDA of 1.71 and 1.89 V (no row, so not run in CI)
     - ``line_pct_per_v``
   * - ``core_loop``
     - deck, core alone
     - .ac of the bias loop (``signoff/core.toml``)
     - ``vb_peaking_db``
   * - ``supplies``
     - deck
     - both supply orders side by side (``crossings/crossings.toml``)
     - ATEST and supply currents
   * - ``model``, ``logic``, ``flow``
     - commands
     - the Verilog-A model fitted to the transistors; Icarus; OpenROAD
     - ``nf_error_db``; failures; slack and violations

The decks replaced Python commands that wrote decks as strings and formed the
S-parameters from ac sweeps. On the same circuit the decks reproduce them at
the five corners (the signoff run of b1f9c0f against one of 90d60cd, both on
the extracted core): the same codes, NF within 0.0001 dB, S21 and S11 within
0.0005 dB, mu within 1e-4 (the old lna_sp printed four decimals), the trim
rows to the last digit and the start-up within 0.0002 us. What moved:

- ``whole.gain_db`` is 0.018 to 0.024 dB higher, because the old bench's
  tone was a PWL of 10 ps steps, whose linear interpolation lost 0.017 dB of
  the fundamental. Both read low against a plain 5 ps step (see Design
  failures).
- ``iip3_dbm`` at tt is -10.93 dBm against -10.86 dBm. The products come from
  the fft of sine sources now, and halving the step moves the figure
  further from the old one, not towards it.
- ``testmode`` loads the code found at every corner, where it loaded code 16,
  so the slow and fast corners run at their trimmed bias: ``error_pct`` moved
  by at most 0.007 percentage points, and the worst of the 20 mismatch
  samples at tt from 1.027% to 1.045%.
- ``mount.kick_ratio`` moved by -0.02 to -0.26%, because every kick now starts
  from its own operating point (see Design failures).

Model
-----

``model/ganmatch.va`` is a Verilog-A model of the whole amplifier, compiled
by OpenVAF. It holds the input network (the ESD capacitance, the shunt coil and
Cin, Lg with its loss, Cex, rb and Q1's Cbe = cje + tf Ic with its fixed
overlaps), Q1 as an exponential junction with collector and base shot noise,
the parasitic pnp of VBIC, Ls, and Re beside Rbyp and Cbyp, the cascode Q2 with
its resistances, noise and a soft saturation, and the output tank and match.
Its bias follows the DAC, Ic = Iu (T / 300.15 K) (fixed + code) 25. The model
bench (``model``) fits it at each corner from the transistors: Q1's and Q2's
operating point at the trimmed code and at code 0, their fixed overlap
capacitances from the model card, the kit's passives and ESD diodes at the
corner, the wire capacitance of the extracted core, and the DAC's current
against code at 27 C, from which Iu and the fixed part are fitted. It then
simulates the model and the transistors side by side.

The model against the transistors at each corner, from the model bench at
the five corners (``signoff sim``, on 4c84d60), on the extracted core. The
NF error is the row ``model_nf`` (at most 0.4 dB). The S21 error is
the largest difference over 2.4 to 2.5 GHz, and the Ic error the largest over
codes 0, 8, 16, 24 and 31 of the model, fitted at 27 C, against the
transistors at the corner.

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
     - 1.431
     - 1.340
     - 0.091
     - 16.39
     - 0.22
     - 0.01
   * - slow_cold
     - 25
     - 1.283
     - 1.142
     - 0.141
     - 15.35
     - 0.24
     - 0.06
   * - slow_hot
     - 25
     - 2.033
     - 1.875
     - 0.158
     - 14.95
     - 0.30
     - 0.71
   * - fast_hot
     - 8
     - 1.514
     - 1.457
     - 0.058
     - 15.99
     - 0.14
     - 0.99
   * - fast_cold
     - 8
     - 1.006
     - 0.955
     - 0.050
     - 16.05
     - 0.21
     - 1.43

The model reads the noise figure 0.05 to 0.16 dB low and S21 0.14 to 0.30 dB
high. The model carries the bank's path (``lbank``) in series with Rbyp; without
it the model read S21 0.69 to 0.78 dB high (model bench of the signoff run of
4ffcc8b). About 0.06 dB of the gap at tt is the noise of the parasitic base
resistance rbp, which ngspice's VBIC puts across the emitter resistance and the
model does not copy. Q1's fixed overlap capacitances (0.21 fF base-emitter and
0.59 fF base-collector a unit) are not among the operating-point figures, so
the bench reads them from the model card; without them the model read S21
about 1 dB high. The fitted fixed part of the DAC reads 48.1 to 48.2 units at
every corner, and the model's PTAT current is within 1.43% of the transistors
at every code checked.

The planted fault ``dac_fixed_part`` (the DAC's fixed part drawn with 24 units
instead of 48) moves the model's bias figure: on the schematic at tt
(``make case CASE=dac_fixed_part BENCH=model CORNER=tt``) the fitted fixed
part reads 24.05 units and the trimmed current 4.34 mA at code 31. Without
the fault the model bench of the signoff run of 4ffcc8b reads 48.17 units and
5.04 mA at code 16 on the extracted core. The schematic run without the fault was not made.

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
the ``flow`` command. Figures from the signoff run of 4ffcc8b, which gives
the release run's figures again.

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
testbench (the logic bench with the fault patched in, as ``make case
CASE=dead_time BENCH=logic CORNER=tt`` runs it, RTL, rerun on 6c2477c).

Curves
------

.. figure:: curves/s_parameters.png

   S21 and S11 of the extracted core at the five corners, from the sp analysis
   of lna_sp (signoff run of 4ffcc8b).

.. figure:: curves/nf_frequency.png

   Noise figure of the model over 2.0 to 3.0 GHz, with the transistors' noise
   figure at 2.45 GHz (make sweeps on 737b670 and the model bench).

.. figure:: curves/ic_code.png

   Collector current against code: the model over every code and the
   extracted transistors at five codes (make sweeps on 737b670, from the model bench).

.. figure:: curves/ic_temperature.png

   Collector current of the model against temperature at the tt code, with
   its PTAT target (model, make sweeps on 737b670).

.. figure:: curves/compression.png

   Gain and third-order products against input power at tt (model, make
   sweeps on 737b670).

.. figure:: curves/startup.png

   Reference current after VDDA passes 1.71 V (extracted core, signoff run of
   4ffcc8b).

.. figure:: curves/testpin_mismatch.png

   Test-pin error of 20 mismatch samples at tt (extracted core, signoff run of
   4ffcc8b).

Layout
------

.. figure:: core_layout.png

   The drawn core, 306 by 218 um: the Q1 array with the replica and Qref at
   its centre, the DAC's PMOS array in a ring of dummies, Re and the feeds
   with end dummies, Cex.

.. figure:: flow_routed.png

   The control register after the kit's OpenROAD flow (74 cells).

Integration
-----------

The amplifier and its control register are placed as one IP. Q1's emitter
current returns through the bypass bank Cbyp on its own ground VSSRF, and
every other return is on VSS, the shunt coil at RFIN and RFIN's diode to ground
included.
The chip provides the pads, the rail clamp between VDDA and VSS and the IO
cells of the logic pins.

Pins
~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 46 12

   * - Pin
     - Direction
     - Domain
     - Levels
     - Pads
   * - RFIN
     - RF input
     - VDDA, returns on VSS
     - 50 ohm, AC coupled by Cin. The shunt coil (15 nH) holds the pin at
       VSS, so no DC is applied to it.
     - 1
   * - RFOUT
     - RF output
     - VDDA
     - 50 ohm, AC coupled by Cout
     - 1
   * - VDDA
     - supply
     - analog
     - 1.71 to 1.89 V
     - 2, see Reference mount
   * - VDDD
     - supply
     - logic
     - 1.08 to 1.32 V
     - 1, see Reference mount
   * - VSS
     - ground
     -
     - substrate and every return but the input loop's
     - 3, see Reference mount
   * - VSSRF
     - ground
     -
     - return of Cbyp, the shunt coil and RFIN's diode to ground, within
       0.3 V of VSS
     - 4, see Reference mount
   * - ATEST
     - analog, forced by the tester
     - VDDA
     - 1.4 to 1.6 V while forced. Sinks Ic/50 in mode 01 (0.08 to 0.12 mA),
       leakage only in the other modes.
     - 1
   * - SCLK
     - input
     - VDDD
     - VIL at most 0.3 VDDD, VIH at least 0.7 VDDD. One sg13g2_buf_4 input
       (3.5 to 4.0 fF).
     - 1
   * - SDI, LOAD, RSTN
     - input
     - VDDD
     - As SCLK. One sg13g2_buf_1 input each (2.1 to 2.4 fF).
     - 1 each
   * - SDO
     - output
     - VDDD
     - sg13g2_buf_1. Sources at least 70 uA at VDDD - 0.2 V and sinks at
       least 100 uA at 0.2 V, into at most 0.3 pF.
     - 1

The logic pins are the routed register's own cells (see Control logic): SCLK
enters the clock tree's sg13g2_buf_4, SDI, LOAD and RSTN each enter an
sg13g2_buf_1, and SDO leaves through an sg13g2_buf_1. The register's outputs
reach the level shifters through a second sg13g2_buf_1 each. The kit's Liberty
gives no input thresholds, so we took them from DC sweeps of the kit's
transistor netlists of both cells at the five corners and at the slow
library's 1.08 V and 125 C (schematic). The unity-gain points of the cells'
first stage lie between 0.42 and 0.61 VDDD in every one of these runs, inside
the 0.3 and 0.7 VDDD given above. The SDO currents are the least of the same
runs (ss at 1.08 V, 85 C and 125 C). The input capacitances and the 0.3 pF
(max_capacitance of sg13g2_buf_1) are the Liberty's. SDO reaches its pad
through one of the chip's output cells.

ESD and the rail clamp
~~~~~~~~~~~~~~~~~~~~~~

RFIN, RFOUT and ATEST each carry the kit's 2 kV diode pair, diodevdd_2kv to
VDDA and diodevss_2kv to ground (about 30 fF a diode), and an anti-parallel
pair of diodevss_2kv joins VSSRF to VSS.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Pad
     - Diode to VDDA
     - Diode to ground
   * - RFIN
     - diodevdd_2kv
     - diodevss_2kv to VSS
   * - RFOUT
     - diodevdd_2kv
     - diodevss_2kv to VSS
   * - ATEST
     - diodevdd_2kv
     - diodevss_2kv to VSS
   * - VSSRF
     -
     - two diodevss_2kv to VSS, one in each direction

The rail clamp between VDDA and VSS is the chip's, not the block's. A
discharge into a pad reaches VDDA through its diode and must find the clamp
there. RFIN's discharge to ground lands on VSS beside the shunt coil. A
discharge into VSSRF crosses to VSS and the clamp through the anti-parallel
pair, which also holds VSSRF within one diode drop of VSS. VDDD and the logic pins carry no protection in the block, so they
reach their pads through the chip's IO cells, which bring their own clamps
(the kit's sg13g2_io library).

ATEST with VDDA off
~~~~~~~~~~~~~~~~~~~

The diode from ATEST to VDDA conducts as soon as the pin is about 0.5 V above
the rail. A tester that forces ATEST at 1.5 V through 100 ohm while VDDA is off
therefore powers the analog rail through the pin. The supply-order bench holds
VDDA at 0 V until its ramp, and there 5.2 mA (slow_cold, slow_cold_high,
slow_fastrc_cold) to 6.6 mA (fast_hot, fast_hot_low, fast_slowrc_hot) flow
into the pin through the diode and the path gate, with the pin at 0.84 to
0.98 V (``atest_in_max_ua`` of ``signoff sim crossings/crossings.toml supplies
--corner CORNER --samples 0`` at the five corners and the seven crossings of
Corner crossings, on 6c2477c, extracted core with the other blocks as
schematic). Before the diode was added the same bench read 4.6 to 5.9 mA,
through the path gate and the PMOS junctions alone (``make crossings``, Corner
crossings, Findings). A floating rail would be charged through the same diode
instead.

ATEST must be forced only once VDDA is up, and released (open or at 0 V)
before VDDA goes down.

Absolute maximum ratings
~~~~~~~~~~~~~~~~~~~~~~~~

The ratings keep every device within the limits of the SG13G2 Process
Specification (Rev. 1.2) and the pads' diodes out of conduction. Where a limit
was simulated at the five corners, the lowest is taken and rounded down.

.. list-table::
   :header-rows: 1
   :widths: 20 12 18 50

   * - Parameter
     - Min
     - Max
     - Basis
   * - VDDA to VSS
     - -0.3 V
     - 2.3 V
     - Every npn13G2 stays within BVCEO (1.4 V minimum, section 3.1) up to
       VDDA = 2.39 V at fast_cold (2.51 V at slow_hot), where the collector
       of the reference's delta-VBE pair reaches it first, in both modes.
       The thick-oxide MOS see at most VDDA against 3.3 V (sections 2.4 and
       2.5). Below VSS the diodes' substrate junctions conduct.
   * - VDDD to VSS
     - -0.3 V
     - 1.65 V
     - Thin-oxide MOS, VGS at most 1.65 V at 125 C (sections 2.1 and 2.2):
       the standard cells and the shifters' input inverters.
   * - SCLK, SDI, LOAD, RSTN
     - -0.3 V
     - VDDD + 0.3 V, at most 1.65 V
     - Thin-oxide gates with no diode in the block.
   * - ATEST
     - -0.3 V
     - 2.0 V, at most VDDA + 0.3 V
     - In mode 01 Q4's VCE reaches BVCEO with the pad at 2.07 V at slow_cold
       (2.36 V at fast_hot). Past VDDA + 0.3 V or below VSS - 0.3 V the pin's
       diodes conduct.
   * - RFIN, RFOUT, DC
     - -0.3 V
     - VDDA + 0.3 V
     - Forward conduction of the pad's diodes.
   * - Input power at RFIN from 50 ohm
     -
     - +2 dBm
     - Q1's reverse base-emitter peak reaches 1.0 V (BVEBO) at +2.02 dBm at
       fast_cold (+2.05 at tt, +2.36 at slow_hot) on the reference mount,
       before RFIN's diodes pass 1 uA peak (+4.9 dBm at slow_hot). From the
       large-signal deck, see Large signal.
   * - VSSRF to VSS
     - -0.3 V
     - 0.3 V
     - Forward conduction of the anti-parallel pair.

The ratings deck (``benches/ratings.sp``, ``make ratings CORNER=...``)
gives these limits at each corner. It sweeps VDDA from 1.5 to 2.8 V in mode 00
and in mode 01, and the tester's force on ATEST from 0.8 to 2.8 V in mode 01,
and prints where the largest collector-emitter voltage of any npn13G2 first
reaches 1.4 V and which transistor it is: the collector of the reference's
pair for VDDA (2.39 V at fast_cold, 2.51 V at slow_hot, in both modes) and Q4
for ATEST. It also sweeps the kit's diodevss_2kv and diodevdd_2kv on their
own, which pass 1 nA at 0.28 to 0.29 V and 1 uA at 0.53 to 0.56 V forward at
85 C, 1 uA at 0.64 to 0.67 V at 27 C and 0.78 to 0.79 V at -40 C. Figures
from ``signoff sim`` at the five corners on 4ffcc8b, extracted core.

Large signal
~~~~~~~~~~~~

The large-signal deck (``benches/large_signal.sp``) drives the part on the
reference mount from a 50 ohm source at the RF bond's board end, with every
bond at 0.5 nH, with one 2.45 GHz tone a run. ``make large_signal`` (outside
CI) runs it at 25 available powers from -40 to +6 dBm side by side, 1 dB apart
from -24 to -14 dBm and 2 dB apart elsewhere. Each run reads the gain from an
fft of the output and the peaks of Q1's base-emitter voltage, of the RFIN pad
and of the junction voltage of RFIN's diodes, with each diode's junction
voltage at every decade of current from a copy of it off the part. Two tones
at 2.44 and 2.45 GHz (``benches/large_signal_tones.sp``) give IIP3 as in the
``iip3`` bench. ``ganmatch/large_signal.py`` finds the compression point and
the rating from the runs. No run took more than 245 s. Figures from
``make large_signal`` on aaf7ca7, extracted core:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Unit
   * - Gain at -40 dBm
     - 16.94
     - 15.52
     - 17.25
     - dB
   * - Input 1 dB compression point
     - -18.96
     - -16.78
     - -21.78
     - dBm
   * - Output 1 dB compression point
     - -3.02
     - -2.26
     - -5.53
     - dBm
   * - IIP3, two tones of -30 dBm
     - -9.85
     - -7.83
     - -12.75
     - dBm
   * - Q1's reverse base-emitter peak at +4 dBm
     - 1.56
     - 1.46
     - 1.57
     - V
   * - Input power where that peak reaches 1.0 V
     - +2.05
     - +2.36
     - +2.02
     - dBm
   * - Input power where RFIN's diodes pass 1 uA peak
     - above +6
     - +4.93
     - above +6
     - dBm

The rating of +2 dBm is the lowest of these, rounded down. Q1's base
rectifies the drive and charges Cin, which pulls the mean base-emitter voltage
toward 0 V, so the reverse peak grows faster than the swing. BVEBO is 1.0 V
minimum at 1 uA (SG13G2 Process Specification, section 3.1). Above about
-4 dBm, where Q1 is cut off for part of each cycle, the figures depend on the
solver's tolerances, and the deck runs those steps at reltol 1e-4; the rating
is good to about 0.3 dB. IIP3 on the mount at fast_cold (-12.75 dBm) is below
the -12 dBm of the stretch row, which is taken at the pads on an ideal ground
at tt only (-9.30 dBm).

Supply currents
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 22 30

   * - Current
     - tt
     - Worst corner
     - Run
   * - VDDA, test mode off
     - 5.53 mA
     - 6.71 mA (fast_hot)
     - whole bench, ``idd_ma``; ratings deck, ``idda_mode00_ma``
   * - VDDA, test mode on
     - 5.43 mA
     - 6.58 mA (fast_hot)
     - ratings deck, ``idda_mode01_ma``
   * - ATEST, test mode on, into the pin
     - 0.101 mA
     - 0.122 mA (fast_hot)
     - ratings deck, ``iatest_mode01_ua``
   * - VDDD, buffers and level shifters, either mode
     - 0.9 nA
     - 55 nA (fast_hot)
     - ratings deck, ``iddd_mode00_na`` and ``iddd_mode01_na``
   * - VDDA with VDDD off, after VDDA's ramp
     - 4.24 mA
     - 5.82 mA (fast_hot)
     - ratings deck, ``idda_vddd_off_ma``
   * - VDDD, register at rest
     -
     - 0.08 uA (slow library, 125 C)
     - flow bench, power report
   * - VDDD, register while SCLK runs at 10 MHz
     -
     - 15 uA (slow, 1.08 V) to 19 uA (fast, 1.32 V)
     - flow bench, power report

The whole bench powers the circuit up, loads the tester's code in mode 00 and
averages the VDDA current before the tone (signoff run of 4ffcc8b). The
ratings deck (``benches/ratings.sp``, ``make ratings CORNER=...``, outside CI)
prints the DC operating points at the tester's code with the register's
outputs held as sources, ATEST forced at 1.5 V through 100 ohm and both RF
ports terminated, on the extracted core with the other blocks as schematic
(``signoff sim`` at the five corners on 4ffcc8b). In
test mode off it reads the same currents as the whole bench. Test mode moves
the replica's current from VDDA to the pin and adds nothing else.

With VDDD off the ratings deck ramps VDDA from 0 V in 10 us and forces ATEST
from 12 us. The level shifters come up with the dump closed, the path gate
open and the trim code at 0, so VDDA draws 4.24 mA at tt and the pin only
leakage. The shifters' latches hold either state without VDDD, and a DC
operating point finds the other one (path closed, code 31, 0.125 mA into the
pin at tt), so the defined state comes from the ramp and not from DC. A VDDD
that drops while VDDA stays up in mode 01 has not been simulated.

The register is not in these netlists (it runs as RTL), so its current is the
OpenROAD power report of the routed register with its parasitics (``signoff
sim signoff/ganmatch.toml flow``, on 6c2477c), with OpenSTA's default activity
on the inputs. Once loaded the register sits with SCLK stopped and draws only
its leakage.

Power-up and serial load
~~~~~~~~~~~~~~~~~~~~~~~~

VDDA and VDDD may come up in either order. While VDDD is absent the level
shifters power up with the dump closed and the path gate open. The register
holds an unknown word from power-up until RSTN is pulsed, so it is reset
before ATEST is forced. The supply-order bench holds the register's outputs at
their reset state and ramps each supply in 10 us, 100 us apart, in both
orders. In it at most 0.023 uA flow out of ATEST, VDDA delivers at most 7.6 mA
and VDDD at most 0.25 uA (runs named under ATEST with VDDA off). The sequence
is:

1. VDDA and VDDD are brought up, in either order.
2. The reference settles within 2 us after VDDA passes 1.71 V (1.13 us worst,
   slow_hot with a 1 us ramp, ``startup`` row of the signoff run of 4ffcc8b,
   extracted core).
3. RSTN is pulsed low once VDDD is up, which sets code 16 and mode 00.
4. The word is shifted in and loaded as described under Register, with four
   more SCLK cycles after LOAD for a mode change.
5. ATEST is forced, and trimming can start.

.. list-table::
   :header-rows: 1
   :widths: 36 22 42

   * - Parameter
     - Value
     - Note
   * - SCLK period
     - at least 100 ns
     - The constraint, the benches and the two-cycle dead time of a mode
       change are all taken at 100 ns.
   * - LOAD setup to the rising SCLK
     - at least 1.3 ns
     - The tester gives 25 ns.
   * - SDI setup to the rising SCLK
     - at least 0.4 ns
     - The tester gives 25 ns.
   * - SDI and LOAD hold after the rising SCLK
     - at least 0.1 ns
     - The tester gives 75 ns.
   * - RSTN released before the rising SCLK (recovery)
     - at least 0.8 ns
     -
   * - SDO after the rising SCLK
     - 0.35 to 0.98 ns
     - into 40 fF, fast to slow library

The setup, hold and SDO figures come from OpenSTA on the routed netlist of
the flow bench (``signoff sim signoff/ganmatch.toml flow``, on 6c2477c) with
its parasitics, the bench's constraints and its 5% derate, at the slow
library (1.08 V, 125 C) and the fast one (1.32 V, -40 C). Each input port was
timed alone against the 75 ns input delay of the constraints, so the setup
needed is 25 ns less the slack and the hold needed is 75 ns less the slack.
The LOAD path is the one in the flow bench's own OpenSTA report of the slow
library (``sta_slow.log`` in its run folder), 23.72 ns of setup slack. The
register's own paths would allow a far shorter period, but the dead time of a
mode change counts SCLK cycles and has been checked at 100 ns only.

Reference mount
~~~~~~~~~~~~~~~

The RF figures of the mount rows hold on this mount, which the ``mount`` and
``mount_stability`` decks build around the block from one file,
``benches/mount.inc``:

- Every pad, RFIN and RFOUT included, reaches the board through its own
  bondwire of 0.25 to 0.75 nH (0.5 nH nominal) and 50 mohm, and neighbouring
  bonds couple by k = 0.3. Every pad has 80 fF to the substrate.
- The pads lie along one edge in this order: VSSRF, VSSRF, RFIN, VSSRF,
  VSSRF, VDDD, SCLK, SDI, LOAD, RSTN, SDO, ATEST, VDDA, VDDA, VSS, RFOUT,
  VSS, VSS.
- The board's 50 ohm lines meet the RF bonds with no match. The source and
  load are ngspice port sources of 50 ohm at the bonds' board ends, returning
  through the board's ground.
- The board decouples VDDA and VDDD at their bonds.

.. list-table::
   :header-rows: 1
   :widths: 14 10 46 30

   * - Port
     - Pads
     - Loops it returns
     - Effective bond inductance
   * - VSSRF
     - 4
     - Q1's emitter current through Cbyp
     - 0.325 of one bond (two coupled pairs): 0.08 to 0.24 nH, counted in Ls
   * - VSS
     - 3
     - substrate, Re's DC current, the bias, Q2's base bypass, the shunt coil
       and RFIN's diode, the level shifters, logic buffers and the damped
       decoupling
     - 0.39 of one bond (a pair and one)
   * - VDDA
     - 2
     - supply, and the output tank's RF current
     - 0.65 of one bond
   * - VDDD
     - 1
     - logic supply
     - one bond

RFIN's bond couples to the VSSRF bonds beside it, which carry Q1's emitter
current the other way. That mutual inductance M puts about -wT M in series
with the input, which no board match absorbs, so Ls (0.38 nH) is centred on
the input seen at the bond's board end, where the integrator's line meets it.
The pad impedance below is what the die presents at the RFIN pad on this
mount (every bond at 0.5 nH), for an integrator's own match (``zpad_re`` and
``zpad_im`` of the mount deck, signoff run of 4ffcc8b, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - 2.40 GHz (ohm)
     - 2.45 GHz (ohm)
     - 2.50 GHz (ohm)
   * - tt
     - 54.4 - j14.5
     - 52.8 - j11.5
     - 51.6 - j8.5
   * - slow_cold
     - 48.0 - j3.2
     - 47.1 - j0.4
     - 46.4 + j2.5
   * - slow_hot
     - 46.2 + j0.3
     - 45.5 + j3.1
     - 44.9 + j5.9
   * - fast_hot
     - 62.8 - j28.0
     - 60.6 - j25.1
     - 58.6 - j22.1
   * - fast_cold
     - 63.7 - j30.3
     - 61.4 - j27.3
     - 59.3 - j24.3

The Cbyp bank is not drawn, but its floorplan sets its inductance
(``layout/bank.py``, ``doc/bank_floorplan.png``). Its 21 plates sit in three
rows behind the pad row, in two halves beside RFIN's route, fed along their
whole width by TopMetal1 from the core's edge and joined to the four VSSRF pads
by Metal5 straps. The partial inductance of that path, computed filament by
filament from Grover's formulas (Inductance Calculations: Working Formulas and
Tables, the chapters on parallel straight filaments and on the geometric mean
distance of a rectangle) by the partial inductance method (Ruehli, Inductance
Calculations in a Complex Integrated Circuit Environment, section 2), is
68 pH. It sits in ``circuits/ganmatch.sp`` as ``lbank``. The mount's cases run
with it and with twice it. The estimate takes the current as uniform across
each piece and leaves out the mutual inductance of RFIN's route, which runs
against the emitter current and would lower it.

.. figure:: bank_floorplan.png
   :width: 70%

   Floorplan of the Cbyp bank, its feed and its straps to the VSSRF pads
   (``make doc/bank_floorplan.png``).

The output tank's RF current returns through the VDDA pads. The block's own
decoupling is damped by 30 ohm for that reason, so that VSS, which holds Q2's
base, carries no RF. The chip should not place undamped decoupling between
VDDA and VSS beside the block: with it (the planted fault
``decoupling_undamped``) ``mount_stability`` reads mu -0.41 to -0.67 at the
five corners (faults of the signoff run of 4ffcc8b).

Each deck makes one code search as the tester does, then runs its cases in
the same deck. The ``mount`` deck takes NF, S21 and S11 with every bond at
0.25 and 0.75 nH, with the bank's path at its estimate and at twice it, from
ngspice's sp analysis and the ``.noise`` estimate. It then prints the same on
the mount short of pads (below), the pad impedance, and four kicks of 50 fC
into VSSRF at the nominal mount with the RF bonds' board ends open, shorted
and on 1 nH, the last of them with the bank's path at twice its estimate. For
the kicks the port sources are cut off through their 1 mohm links, because a
port source keeps its 50 ohm in a transient, and the deck prints each port's
current to show it open (below 1e-12 A). A kick's figure is half the
peak-to-peak swing from 6 to 8 ns after it over that in its first 2 ns, the
larger of the tank voltage's and the base's. The ``mount_stability`` deck
takes mu over 0.1 to 20 GHz with every bond at 0 and at 1 nH, over the whole
sweep and where abs(S21) exceeds 1, and the same on the mount short of pads.

Mount short of pads
~~~~~~~~~~~~~~~~~~~

An integrator short of pads may bond each ground and supply port with one
wire: the VSSRF pad beside RFIN, VDDD, the VDDA pad beside VSS and the VSS pad
beside RFOUT, each of 0.25 to 1 nH, and the RF bonds of the same length. The
bonds left couple to their new neighbours by k = 0.3, and every pad keeps its
80 fF. The block stays stable there at every corner (rows
``mount_short_stability`` and ``mount_short_stability_gain_band``). Its gain
and match are printed and gate nothing: with 0.75 nH bonds S21 falls to
12.93 dB at slow_hot, below the 13 dB of the reference mount (signoff run of
4ffcc8b, extracted core).

The two grounds are what keep it stable. VSSRF must have a bond of its own:
with the grounds joined on the die and the one ground port on one wire
(schematic case ``grounds_joined``), the emitter current, the shunt coil and
the decoupling share that wire, and mu falls to 0.49 (fast_cold) to 0.91
(slow_hot) on the schematic with 1 nH bonds (``make case CASE=grounds_joined
BENCH=mount_stability CORNER=...`` at the five corners on 4ffcc8b).

Mount figures
~~~~~~~~~~~~~

The ``mount`` and ``mount_stability`` decks of the signoff run of 4ffcc8b
(extracted core) read:

.. list-table::
   :header-rows: 1
   :widths: 12 6 17 17 17 17 14

   * - Corner
     - Code
     - 0.25 nH, bank 68 pH: NF / S21 / S11 (dB)
     - 0.75 nH, bank 68 pH
     - 0.25 nH, bank 136 pH
     - 0.75 nH, bank 136 pH
     - Kick, worst case
   * - tt
     - 16
     - 1.43 / 16.66 / -22.94
     - 1.49 / 16.93 / -18.25
     - 1.45 / 16.17 / -22.01
     - 1.50 / 16.44 / -22.47
     - 0.0126
   * - slow_cold
     - 25
     - 1.29 / 15.47 / -16.59
     - 1.34 / 15.52 / -13.24
     - 1.30 / 15.05 / -19.76
     - 1.35 / 15.11 / -15.41
     - 0.0172
   * - slow_hot
     - 25
     - 2.04 / 15.09 / -14.66
     - 2.13 / 15.13 / -11.79
     - 2.05 / 14.69 / -16.97
     - 2.14 / 14.74 / -13.51
     - 0.0174
   * - fast_hot
     - 8
     - 1.52 / 16.37 / -14.96
     - 1.57 / 17.17 / -14.82
     - 1.53 / 15.83 / -13.90
     - 1.58 / 16.60 / -14.18
     - 0.0087
   * - fast_cold
     - 8
     - 1.01 / 16.43 / -13.96
     - 1.04 / 17.24 / -13.86
     - 1.02 / 15.88 / -13.10
     - 1.05 / 16.66 / -13.30
     - 0.0080

Over 0.1 to 20 GHz mu is at least 1.00006 on both mounts at every corner, its
least value at 0.1 GHz, where the output is a nearly lossless coil. Where
abs(S21) exceeds 1 it reads, the worse of the bank at its estimate and twice
it, with the short mount's gain and match beside it:

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 21 21

   * - Corner
     - mu, gain band, reference mount, bonds 0 / 1 nH
     - mu, gain band, short of pads, bonds 0.25 / 0.5 / 1 nH
     - Short of pads, 0.25 nH: NF / S21 / S11 (dB)
     - Short of pads, 0.75 nH
   * - tt
     - 1.0219 / 1.0251
     - 1.0190 / 1.0232 / 1.0261
     - 1.46 / 16.06 / -21.45
     - 1.58 / 14.52 / -25.68
   * - slow_cold
     - 1.0268 / 1.0299
     - 1.0232 / 1.0283 / 1.0323
     - 1.30 / 14.87 / -20.52
     - 1.43 / 13.31 / -18.22
   * - slow_hot
     - 1.0268 / 1.0307
     - 1.0233 / 1.0286 / 1.0328
     - 2.06 / 14.52 / -17.47
     - 2.26 / 12.93 / -15.32
   * - fast_hot
     - 1.0227 / 1.0208
     - 1.0200 / 1.0186 / 1.0273
     - 1.54 / 15.82 / -13.79
     - 1.66 / 15.12 / -15.21
   * - fast_cold
     - 1.0227 / 1.0287
     - 1.0199 / 1.0245 / 1.0273
     - 1.02 / 15.87 / -13.01
     - 1.10 / 15.22 / -14.12

Known limits
------------

- The locked stability row sits at 1.0001 at 0.1 GHz at every corner, where
  the output is a nearly lossless coil. The mount's stability rows over 0.1 to
  20 GHz read the same, so their rows over the band where abs(S21) exceeds 1
  are the ones that move.
- VSSRF strapped to VSS on the die (a planted fault) is not caught by any row.
  The strapped part still has a bond on each ground on the mount short of
  pads, and two 1 nH bonds in parallel keep mu above 1. The strap is a listed
  miss in ``signoff/pending``.
- On the mount short of pads S21 falls below 13 dB at the slow corners with
  long bonds (12.93 dB at slow_hot with 0.75 nH). Only its stability is a
  row.
- The noise match is not reached: NF sits 0.18 to 0.34 dB above NFmin. A
  larger Cex (16 by 16 um, with Lg and Ls retuned) brings abs(Gamma_opt) from
  0.38 to 0.40 down to 0.30 to 0.32 and NF - NFmin down by 0.09 to 0.13 dB,
  but costs 1.3 to 1.5 dB of S21 for at most 0.05 dB of NF from 50 ohm, so
  the product keeps its 8 um Cex (schematic case ``noise_match_cex``, see the
  design review).
- The reference's delta-VBE pair runs at 0.56 to 0.63 V of VBE at fast_hot,
  below the npn13G2 model's 0.65 V (DC operating point at fast_hot and code
  8 on 6c2477c, reference as schematic, see Supply currents). A schematic
  case at four times the density moved the trimmed current at fast_hot from
  1.09% to 0.43%.
- With VDDA off, ATEST must not be forced (5.2 to 6.6 mA flow into the pin
  in the supply-order bench, see ATEST with VDDA off).
- A reset closes the dump switch at once, without the dead time of a mode
  change.
- The model's noise figure is 0.05 to 0.16 dB below the extracted
  transistors', and its S21 0.14 to 0.30 dB above (model bench at the five
  corners on 4c84d60).
- The noise figure is a ``.noise`` estimate, and the extraction holds no wire
  resistance. The resistances that set the replica's and Qref's ratios are
  matched by construction and computed from the drawn widths.
