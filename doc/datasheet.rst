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
   SCLK SDI LOAD RSTN ─► ctrl (VDDD) ─► buffers, level shifters                Lsh to VSSRF
                                            │       50·Rfeed ──► Q3 replica + Q4 cascode (Vcas_t)
                                            └──► test_mux: Q4 collector ─► ATEST, or ─► VDDA

- Q1 is 100 npn13G2 units of Nx = 1 at about 50 uA each, so rb is about 1 ohm
  (0.95 ohm at tt in the model bench of the signoff run of b1f9c0f).
  Cex (97 fF) tops up its base-emitter capacitance, and Lg (5.4 nH) and Ls
  (0.3 nH on the die, with 0.08 to 0.24 nH of VSSRF bonds on the mount) set
  the input match. A 15 nH shunt coil grounds RFIN for its ESD diodes.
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
- The input loop returns on its own ground VSSRF (Cbyp, the shunt coil and
  RFIN's diode to ground), and everything else on VSS, so no inductance on
  the die is common to the input and the output.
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
       RFIN has a DC path to VSSRF through the shunt coil.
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
     - return of the input loop: Cbyp, the shunt coil and RFIN's diode to
       ground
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
run of b1f9c0f).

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
against make size's 5.0431 mA. Every deck that runs the part at its trimmed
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
     - code search, bonds at 0.25 and 0.75 nH, kicks on plain elements
     - NF, S21, S11, ``kick_ratio``
   * - ``mount_stability``
     - deck
     - code search, sp from 0.1 to 20 GHz with every bond at 0 and 1 nH
     - ``mu_min``, ``mu_gain_band_min``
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

The model against the transistors at each corner, from the model bench of the
signoff run of b1f9c0f (``signoff run signoff/ganmatch.toml``), on the
extracted core. The NF error is the row ``model_nf`` (at most 0.4 dB). The S21 error is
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
     - 1.404
     - 1.315
     - 0.090
     - 17.62
     - 0.24
     - 0.01
   * - slow_cold
     - 25
     - 1.259
     - 1.120
     - 0.139
     - 16.38
     - 0.26
     - 0.06
   * - slow_hot
     - 25
     - 1.999
     - 1.843
     - 0.156
     - 15.92
     - 0.33
     - 0.72
   * - fast_hot
     - 8
     - 1.487
     - 1.430
     - 0.057
     - 17.37
     - 0.15
     - 0.98
   * - fast_cold
     - 8
     - 0.986
     - 0.937
     - 0.049
     - 17.44
     - 0.24
     - 1.43

The model reads the noise figure 0.05 to 0.16 dB low and S21 0.16 to 0.33 dB
high. About 0.06 dB of the gap at tt is the noise of the parasitic base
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
the fault the model bench of the signoff run of b1f9c0f reads 48.17 units and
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
the ``flow`` command. Figures from the signoff run of b1f9c0f, which gives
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
   of lna_sp (signoff run of b1f9c0f).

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
   b1f9c0f).

.. figure:: curves/testpin_mismatch.png

   Test-pin error of 20 mismatch samples at tt (extracted core, signoff run of
   b1f9c0f).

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

The amplifier and its control register are placed as one IP. The input loop
(the emitter bypass bank Cbyp, the shunt coil at RFIN and RFIN's diode to
ground) returns on its own ground VSSRF, and every other return is on VSS.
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
     - VDDA, returns on VSSRF
     - 50 ohm, AC coupled by Cin. The shunt coil (15 nH) holds the pin at
       VSSRF, so no DC is applied to it.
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
     - diodevss_2kv to VSSRF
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
there. RFIN's discharge to ground lands on VSSRF and crosses to VSS and the
clamp through the anti-parallel pair, which also holds VSSRF within one diode
drop of VSS. VDDD and the logic pins carry no protection in the block, so they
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
     - In mode 01 Q4's VCE reaches BVCEO with the pin at 2.08 V at slow_cold
       (2.37 V at fast_hot). Past VDDA + 0.3 V or below VSS - 0.3 V the pin's
       diodes conduct.
   * - RFIN, RFOUT, DC
     - -0.3 V
     - VDDA + 0.3 V
     - Forward conduction of the pad's diodes.
   * - Input power at RFIN from 50 ohm
     -
     - +4 dBm
     - The pad's peak reaches 0.5 V, where RFIN's diode to VSSRF passes
       about 1 uA at 85 C. An estimate from the diode, not a large-signal
       run.
   * - VSSRF to VSS
     - -0.3 V
     - 0.3 V
     - Forward conduction of the anti-parallel pair.

The VCE limits come from DC sweeps of VDDA (1.5 to 2.8 V) and of the tester's
force on ATEST (0.8 to 2.8 V in mode 01) at each corner, with the largest
collector-emitter voltage of every npn13G2 in the circuit, on the DC
operating points described under Supply currents. The diodes' conduction
comes from a DC sweep of the kit's diodevss_2kv and diodevdd_2kv (dio_tt),
which pass 1 nA at 0.28 to 0.29 V and 1 uA at 0.53 to 0.56 V forward at 85 C,
and 1 uA at 0.65 to 0.67 V at 27 C.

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
     - whole bench, ``idd_ma``
   * - VDDA, test mode on
     - 5.43 mA
     - 6.59 mA (fast_hot)
     - DC operating points
   * - ATEST, test mode on, into the pin
     - 0.101 mA
     - 0.122 mA (fast_hot)
     - DC operating points
   * - VDDD, buffers and level shifters, either mode
     - 0.9 nA
     - 55 nA (fast_hot)
     - DC operating points
   * - VDDD, register at rest
     -
     - 0.08 uA (slow library, 125 C)
     - flow bench, power report
   * - VDDD, register while SCLK runs at 10 MHz
     -
     - 15 uA (slow, 1.08 V) to 19 uA (fast, 1.32 V)
     - flow bench, power report

Commit 6c2477c holds the same DC circuit as 737b670: the changes after it
(the bypass resistor, the damped decoupling, the coils and the dummies) carry
no DC current, and the CI run of 737b670 reads the same 5.53 mA at tt. The
whole bench (``signoff sim signoff/ganmatch.toml whole --corner tt
--samples 0``, and the same at fast_hot, on 6c2477c) powers the circuit up,
loads the tester's code in mode 00 and averages the VDDA current before the
tone, on the extracted core with the other blocks as schematic. The DC
operating points were made on 6c2477c with the netlists that signoff hands
the supply-order bench at each corner (the core extracted with capacitance
only, so that its DC equals the schematic's, and the other blocks as
schematic), at the tester's code (16
at tt, 25 at the slow corners, 8 at the fast ones), with the register's
outputs held as sources, ATEST forced at 1.5 V through 100 ohm and both RF
ports terminated. In test mode off they read the same 5.53 and 6.71 mA as the
whole bench. Test mode moves the replica's current from VDDA to the pin and
adds nothing else. The register is not in these netlists (it runs as RTL), so
its current is the OpenROAD power report of the routed register with its
parasitics (``signoff sim signoff/ganmatch.toml flow``, on 6c2477c), with
OpenSTA's default activity on the inputs. Once loaded the register sits with
SCLK stopped and draws only its leakage.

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
   slow_hot with a 1 us ramp, ``startup`` row of the signoff run of b1f9c0f,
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
``mount_stability`` decks (``benches/mount.sp``, ``benches/mount_stability.sp``)
build around the block:

- Every ground and supply pad reaches the board through its own bondwire of
  0.25 to 0.75 nH (0.5 nH nominal) and 50 mohm, and neighbouring bonds couple
  by k = 0.3. Every pad has 80 fF to the substrate.
- The pads lie along one edge in this order: VSSRF, VSSRF, RFIN, VSSRF,
  VSSRF, VDDD, SCLK, SDI, LOAD, RSTN, SDO, ATEST, VDDA, VDDA, VSS, RFOUT,
  VSS, VSS. The bonds of RFIN and RFOUT belong to the board's match, so the
  bench puts its 50 ohm source and load at the RF pads, returning through the
  board's ground, through ngspice port sources of 50 ohm.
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
     - Q1's emitter through Cbyp, the shunt coil, RFIN's diode to ground
     - 0.325 of one bond (two coupled pairs): 0.08 to 0.24 nH, counted in Ls
   * - VSS
     - 3
     - substrate, Re's DC current, the bias, Q2's base bypass, the level
       shifters, logic buffers and the damped decoupling
     - 0.39 of one bond (a pair and one)
   * - VDDA
     - 2
     - supply, and the output tank's RF current
     - 0.65 of one bond
   * - VDDD
     - 1
     - logic supply
     - one bond

The output tank's RF current returns through the VDDA pads. The block's own
decoupling is damped by 30 ohm for that reason, so that VSS, which holds Q2's
base, carries no RF. The chip should not place undamped decoupling between
VDDA and VSS beside the block. With it (the planted fault
``decoupling_undamped``) ``mount_stability`` reads mu -0.93 to -0.98 at the
five corners (faults of the signoff run of b1f9c0f).

Each deck makes one code search as the tester does, then runs its cases in
the same deck. The ``mount`` deck takes NF, S21 and S11 with every bond at
0.25 and 0.75 nH from ngspice's sp analysis and the ``.noise`` estimate, and
then three kicks of 50 fC into VSSRF at the nominal mount with the RF ports
open, shorted and on 1 nH. For the kicks the port sources are cut off through
their 1 mohm links, because a port source keeps its 50 ohm in a transient, and
the deck prints each port's current to show it open (below 1e-12 A). A kick's
figure is half the peak-to-peak swing from 6 to 8 ns after it over that in
its first 2 ns, the larger of the tank voltage's and the base's. The
``mount_stability`` deck takes mu over 0.1 to 20 GHz with every bond at 0 and
at 1 nH, over the whole sweep and where abs(S21) exceeds 1.

The ``mount`` deck of the signoff run of b1f9c0f (extracted core) reads, for
each bond case:

.. list-table::
   :header-rows: 1
   :widths: 14 8 26 26 26

   * - Corner
     - Code
     - Bonds 0.25 nH: NF (dB) / S21 (dB) / S11 (dB)
     - Bonds 0.75 nH: NF (dB) / S21 (dB) / S11 (dB)
     - Kick, ports open / shorted / 1 nH
   * - tt
     - 16
     - 1.39 / 17.26 / -18.21
     - 1.42 / 16.48 / -15.35
     - 0.0018 / 0.0084 / 0.0234
   * - slow_cold
     - 25
     - 1.24 / 15.97 / -15.12
     - 1.27 / 15.16 / -21.72
     - 0.0034 / 0.0129 / 0.0288
   * - slow_hot
     - 25
     - 1.97 / 15.56 / -13.73
     - 2.01 / 14.81 / -22.05
     - 0.0032 / 0.0137 / 0.0287
   * - fast_hot
     - 8
     - 1.47 / 17.03 / -14.06
     - 1.51 / 16.65 / -10.62
     - 0.0012 / 0.0060 / 0.0149
   * - fast_cold
     - 8
     - 0.98 / 17.09 / -13.06
     - 1.00 / 16.72 / -10.02
     - 0.0013 / 0.0058 / 0.0148

``mount_stability`` in the same run reads mu of at least 1.00006 over 0.1 to
20 GHz at every corner with every bond at 0 and at 1 nH, its least value at
0.1 GHz, where the output is a nearly lossless coil. Where abs(S21) exceeds 1,
mu is 1.017 to 1.021 with the bonds at 0 nH and 1.0067 (fast_cold) to 1.0165
(slow_hot) at 1 nH.

Known limits
------------

- The locked stability row sits at 1.0001 at 0.1 GHz at every corner, where
  the output is a nearly lossless coil. The mount's stability row, over 0.1 to
  20 GHz with every bond at 0 and at 1 nH, reads the same, so its row over the
  band where abs(S21) exceeds 1 (at least 1.0067) is the one that moves.
- The stretch S11 row on the mount reads -10.02 dB at fast_cold with 0.75 nH
  bonds, where Re(Zin) is highest, so the -10 dB stretch is met by 0.02 dB
  there.
- VSSRF strapped to VSS on the die (a planted fault) is not caught by any row,
  because the damped decoupling keeps the tank's RF current off both grounds.
  The strap is a listed miss in ``signoff/pending``.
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
  transistors', and its S21 0.16 to 0.33 dB above (model bench, signoff run of
  b1f9c0f).
- The noise figure is a ``.noise`` estimate, and the extraction holds no wire
  resistance. The resistances that set the replica's and Qref's ratios are
  matched by construction and computed from the drawn widths.
