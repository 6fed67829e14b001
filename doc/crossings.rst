Corner crossings
================

The five locked corners pair slow transistors with slow passives and the low
supplies, and fast transistors with fast passives and the high supplies. The
specification's ranges allow other combinations, and some of them stress a
block harder than either locked extreme. A supply at the wrong end of its range
for the process, or resistors and capacitors that move against the
transistors, can shift the trimmed bias current, the tank and the headroom in
ways that no locked corner shows. We ran the shortest bench of every block at
each such crossing, and the supply-order bench at the same crossings.

Every figure below comes from the core (LNA transistors, trim DAC and bias
mirror) extracted from ``build/layout/core.gds`` with its capacitance, and the
other blocks (reference, cascode bias, level shifters, test mux, coils) as
schematic. The crossings live in ``crossings/crossings.toml``, which includes
the sign-off configuration and adds the corners, the supply-order bench and its
rows. CI does not read it.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - HBT
     - R and C
     - Temperature
     - VDDA
     - VDDD
   * - slow_cold (locked)
     - ss
     - wcs
     - wcs
     - -40 C
     - 1.71 V
     - 1.08 V
   * - slow_cold_high
     - ss
     - wcs
     - wcs
     - -40 C
     - 1.89 V
     - 1.08 V
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - 85 C
     - 1.71 V
     - 1.08 V
   * - slow_fastrc_cold
     - ss
     - wcs
     - bcs
     - -40 C
     - 1.71 V
     - 1.08 V
   * - slow_fastrc_hot
     - ss
     - wcs
     - bcs
     - 85 C
     - 1.71 V
     - 1.08 V
   * - fast_slowrc_cold
     - ff
     - bcs
     - wcs
     - -40 C
     - 1.89 V
     - 1.32 V
   * - fast_slowrc_hot
     - ff
     - bcs
     - wcs
     - 85 C
     - 1.89 V
     - 1.32 V

The supplies of the four crossings of transistors against passives were
chosen as follows:

- Slow transistors with fast passives run at 1.71 V and 1.08 V. Slow HBTs
  have the highest VBE, so Q1's VCE and the mirror's headroom are least at the
  low supply, and the level shifters' pull-downs have the least gate drive at
  1.08 V.
- Fast transistors with slow passives run at 1.89 V and 1.32 V, where the bias
  current, the gain against the margin on mu, Q4's VCE in test mode and the
  leakage of the off mux gates are all greatest.

slow_cold_high pairs 1.89 V on VDDA with 1.08 V on VDDD, so the shifter
latches meet their strongest pull-ups with their weakest pull-downs. Note that
the trim bench checks the trimmed current at 1.71 V and at 1.89 V at every
corner, so its figure covers both ends of VDDA whichever supply a crossing
names.

Supply order
------------

The ``supplies`` bench (``benches/supplies.sp``) ramps each supply from 0 V
to its corner value in 10 us, one 100 us after the other, in both orders
(``vdda_first``, ``vddd_first``). The register outputs are held at their reset
state (code 16, path_en and dump_n low) through the kit buffers on VDDD. The
high trim bit copies VDDD, so every register output follows the logic supply
as the register's own drivers would. The tester holds ATEST at 1.5 V through
100 ohm from the start. The bench prints, for each order and as the worst of
both:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit
   * - ``atest_max_ua``
     - Greatest current out of ATEST into the tester (0 if none flows out)
     - 1 uA
   * - ``idda_max_ma``
     - Greatest current delivered by VDDA
     - 10 mA
   * - ``iddd_max_ua``
     - Greatest current delivered by VDDD
     - 100 uA
   * - ``atest_in_max_ua``
     - Greatest current from the tester into ATEST
     - none
   * - ``path_vgs_max_v``
     - Greatest gate-source voltage on either device of the path gate
     - none

A conducting path gate passes several hundred microamps from VDDA into the
tester with the dump closed, and the replica's 80 uA or more with the dump
open, so 1 uA out of the pin can only be leakage. The VDDA limit is the
specification's supply current. VDDD feeds only the kit buffers and the
shifters' input inverters, so 100 uA would mean one supply fighting another.

Results
-------

``make crossings`` runs every line below, at most four simulations at once,
each in its own folder under ``build/crossings``, and writes the table to
``build/crossings/crossings.csv``. It exits non-zero if a run fails or misses
a limit, or if the circuits, benches or configurations change while it runs. A
run that fails or cannot run is listed as failed. Every value is from the
extracted core with the other blocks as schematic.

The table below comes from the benches as they were before they became plain
decks, and ``make crossings`` has not been run on the decks. The decks
reproduce those benches at the locked corners within the bounds given in the
datasheet (Electrical characteristics, Benches), with one exception in this
table's benches: the supply-order deck runs at a reltol of 1e-4, which resolves
the 10 ns spike of VDDD's current as the shifters flip, so ``iddd_max_ua``
reads 0.165 uA at tt and 0.129 uA at slow_cold against 0.139 and 0.102 uA
below (``signoff sim crossings/crossings.toml supplies``, extracted core),
against a limit of 100 uA.

.. list-table::
   :header-rows: 1
   :widths: 10 9 12 11 10 7 6 10 25

   * - Block
     - Bench
     - Crossing
     - Figure
     - Limit
     - Value
     - Result
     - Netlist
     - Command
   * - LNA
     - lna_sp
     - slow_cold
     - ``nf_db``
     - at most 3.3 dB
     - 0.995
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner slow_cold --samples 0 --out build/crossings/lna_sp_slow_cold``
   * - LNA
     - lna_sp
     - slow_cold
     - ``s21_min_db``
     - at least 13 dB
     - 17.645
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner slow_cold --samples 0 --out build/crossings/lna_sp_slow_cold``
   * - LNA
     - lna_sp
     - slow_cold
     - ``s11_max_db``
     - at most -8 dB
     - -12.076
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner slow_cold --samples 0 --out build/crossings/lna_sp_slow_cold``
   * - LNA
     - lna_sp
     - slow_cold
     - ``mu_min``
     - at least 1
     - 1.0001
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner slow_cold --samples 0 --out build/crossings/lna_sp_slow_cold``
   * - LNA
     - lna_sp
     - slow_cold_high
     - ``nf_db``
     - at most 3.3 dB
     - 0.9817
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner slow_cold_high --samples 0 --out build/crossings/lna_sp_slow_cold_high``
   * - LNA
     - lna_sp
     - slow_cold_high
     - ``s21_min_db``
     - at least 13 dB
     - 17.766
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner slow_cold_high --samples 0 --out build/crossings/lna_sp_slow_cold_high``
   * - LNA
     - lna_sp
     - slow_cold_high
     - ``s11_max_db``
     - at most -8 dB
     - -12.462
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner slow_cold_high --samples 0 --out build/crossings/lna_sp_slow_cold_high``
   * - LNA
     - lna_sp
     - slow_cold_high
     - ``mu_min``
     - at least 1
     - 1.0001
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner slow_cold_high --samples 0 --out build/crossings/lna_sp_slow_cold_high``
   * - LNA
     - lna_sp
     - fast_hot_low
     - ``nf_db``
     - at most 3.3 dB
     - 1.2173
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner fast_hot_low --samples 0 --out build/crossings/lna_sp_fast_hot_low``
   * - LNA
     - lna_sp
     - fast_hot_low
     - ``s21_min_db``
     - at least 13 dB
     - 18.513
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner fast_hot_low --samples 0 --out build/crossings/lna_sp_fast_hot_low``
   * - LNA
     - lna_sp
     - fast_hot_low
     - ``s11_max_db``
     - at most -8 dB
     - -12.623
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner fast_hot_low --samples 0 --out build/crossings/lna_sp_fast_hot_low``
   * - LNA
     - lna_sp
     - fast_hot_low
     - ``mu_min``
     - at least 1
     - 1.0001
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner fast_hot_low --samples 0 --out build/crossings/lna_sp_fast_hot_low``
   * - LNA
     - lna_sp
     - slow_fastrc_cold
     - ``nf_db``
     - at most 3.3 dB
     - 0.9954
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner slow_fastrc_cold --samples 0 --out build/crossings/lna_sp_slow_fastrc_cold``
   * - LNA
     - lna_sp
     - slow_fastrc_cold
     - ``s21_min_db``
     - at least 13 dB
     - 17.034
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner slow_fastrc_cold --samples 0 --out build/crossings/lna_sp_slow_fastrc_cold``
   * - LNA
     - lna_sp
     - slow_fastrc_cold
     - ``s11_max_db``
     - at most -8 dB
     - -11.922
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner slow_fastrc_cold --samples 0 --out build/crossings/lna_sp_slow_fastrc_cold``
   * - LNA
     - lna_sp
     - slow_fastrc_cold
     - ``mu_min``
     - at least 1
     - 1.0001
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner slow_fastrc_cold --samples 0 --out build/crossings/lna_sp_slow_fastrc_cold``
   * - LNA
     - lna_sp
     - slow_fastrc_hot
     - ``nf_db``
     - at most 3.3 dB
     - 1.5647
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner slow_fastrc_hot --samples 0 --out build/crossings/lna_sp_slow_fastrc_hot``
   * - LNA
     - lna_sp
     - slow_fastrc_hot
     - ``s21_min_db``
     - at least 13 dB
     - 16.669
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner slow_fastrc_hot --samples 0 --out build/crossings/lna_sp_slow_fastrc_hot``
   * - LNA
     - lna_sp
     - slow_fastrc_hot
     - ``s11_max_db``
     - at most -8 dB
     - -11.614
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner slow_fastrc_hot --samples 0 --out build/crossings/lna_sp_slow_fastrc_hot``
   * - LNA
     - lna_sp
     - slow_fastrc_hot
     - ``mu_min``
     - at least 1
     - 1.0001
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner slow_fastrc_hot --samples 0 --out build/crossings/lna_sp_slow_fastrc_hot``
   * - LNA
     - lna_sp
     - fast_slowrc_cold
     - ``nf_db``
     - at most 3.3 dB
     - 0.7913
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner fast_slowrc_cold --samples 0 --out build/crossings/lna_sp_fast_slowrc_cold``
   * - LNA
     - lna_sp
     - fast_slowrc_cold
     - ``s21_min_db``
     - at least 13 dB
     - 19.418
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner fast_slowrc_cold --samples 0 --out build/crossings/lna_sp_fast_slowrc_cold``
   * - LNA
     - lna_sp
     - fast_slowrc_cold
     - ``s11_max_db``
     - at most -8 dB
     - -13.371
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner fast_slowrc_cold --samples 0 --out build/crossings/lna_sp_fast_slowrc_cold``
   * - LNA
     - lna_sp
     - fast_slowrc_cold
     - ``mu_min``
     - at least 1
     - 1.0001
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner fast_slowrc_cold --samples 0 --out build/crossings/lna_sp_fast_slowrc_cold``
   * - LNA
     - lna_sp
     - fast_slowrc_hot
     - ``nf_db``
     - at most 3.3 dB
     - 1.2001
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner fast_slowrc_hot --samples 0 --out build/crossings/lna_sp_fast_slowrc_hot``
   * - LNA
     - lna_sp
     - fast_slowrc_hot
     - ``s21_min_db``
     - at least 13 dB
     - 19.329
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner fast_slowrc_hot --samples 0 --out build/crossings/lna_sp_fast_slowrc_hot``
   * - LNA
     - lna_sp
     - fast_slowrc_hot
     - ``s11_max_db``
     - at most -8 dB
     - -13.812
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner fast_slowrc_hot --samples 0 --out build/crossings/lna_sp_fast_slowrc_hot``
   * - LNA
     - lna_sp
     - fast_slowrc_hot
     - ``mu_min``
     - at least 1
     - 1.0001
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml lna_sp --corner fast_slowrc_hot --samples 0 --out build/crossings/lna_sp_fast_slowrc_hot``
   * - bias and trim DAC
     - trim
     - slow_cold
     - ``ic_error_pct``
     - at most 5 %
     - 0.136
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml trim --corner slow_cold --samples 0 --out build/crossings/trim_slow_cold``
   * - bias and trim DAC
     - trim
     - slow_cold_high
     - ``ic_error_pct``
     - at most 5 %
     - 0.136
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml trim --corner slow_cold_high --samples 0 --out build/crossings/trim_slow_cold_high``
   * - bias and trim DAC
     - trim
     - fast_hot_low
     - ``ic_error_pct``
     - at most 5 %
     - 1.089
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml trim --corner fast_hot_low --samples 0 --out build/crossings/trim_fast_hot_low``
   * - bias and trim DAC
     - trim
     - slow_fastrc_cold
     - ``ic_error_pct``
     - at most 5 %
     - 0.333
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml trim --corner slow_fastrc_cold --samples 0 --out build/crossings/trim_slow_fastrc_cold``
   * - bias and trim DAC
     - trim
     - slow_fastrc_hot
     - ``ic_error_pct``
     - at most 5 %
     - 1.604
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml trim --corner slow_fastrc_hot --samples 0 --out build/crossings/trim_slow_fastrc_hot``
   * - bias and trim DAC
     - trim
     - fast_slowrc_cold
     - ``ic_error_pct``
     - at most 5 %
     - 1.885
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml trim --corner fast_slowrc_cold --samples 0 --out build/crossings/trim_fast_slowrc_cold``
   * - bias and trim DAC
     - trim
     - fast_slowrc_hot
     - ``ic_error_pct``
     - at most 5 %
     - 1.37
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml trim --corner fast_slowrc_hot --samples 0 --out build/crossings/trim_fast_slowrc_hot``
   * - test mux
     - testmode
     - slow_cold
     - ``error_pct``
     - at most 3 %
     - 0.249
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml testmode --corner slow_cold --samples 0 --out build/crossings/testmode_slow_cold``
   * - test mux
     - testmode
     - slow_cold_high
     - ``error_pct``
     - at most 3 %
     - 0.246
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml testmode --corner slow_cold_high --samples 0 --out build/crossings/testmode_slow_cold_high``
   * - test mux
     - testmode
     - fast_hot_low
     - ``error_pct``
     - at most 3 %
     - 0.358
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml testmode --corner fast_hot_low --samples 0 --out build/crossings/testmode_fast_hot_low``
   * - test mux
     - testmode
     - slow_fastrc_cold
     - ``error_pct``
     - at most 3 %
     - 0.315
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml testmode --corner slow_fastrc_cold --samples 0 --out build/crossings/testmode_slow_fastrc_cold``
   * - test mux
     - testmode
     - slow_fastrc_hot
     - ``error_pct``
     - at most 3 %
     - 0.079
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml testmode --corner slow_fastrc_hot --samples 0 --out build/crossings/testmode_slow_fastrc_hot``
   * - test mux
     - testmode
     - fast_slowrc_cold
     - ``error_pct``
     - at most 3 %
     - 0.35
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml testmode --corner fast_slowrc_cold --samples 0 --out build/crossings/testmode_fast_slowrc_cold``
   * - test mux
     - testmode
     - fast_slowrc_hot
     - ``error_pct``
     - at most 3 %
     - 0.29
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml testmode --corner fast_slowrc_hot --samples 0 --out build/crossings/testmode_fast_slowrc_hot``
   * - PTAT reference
     - startup 1us
     - slow_cold
     - ``settle_us``
     - at most 2 us
     - 0.9056
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml startup --corner slow_cold --samples 0 --out build/crossings/startup_slow_cold_1us --at ramp=1e-6``
   * - PTAT reference
     - startup 1us
     - slow_cold_high
     - ``settle_us``
     - at most 2 us
     - 0.8454
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml startup --corner slow_cold_high --samples 0 --out build/crossings/startup_slow_cold_high_1us --at ramp=1e-6``
   * - PTAT reference
     - startup 1us
     - fast_hot_low
     - ``settle_us``
     - at most 2 us
     - 0.8993
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml startup --corner fast_hot_low --samples 0 --out build/crossings/startup_fast_hot_low_1us --at ramp=1e-6``
   * - PTAT reference
     - startup 1us
     - slow_fastrc_cold
     - ``settle_us``
     - at most 2 us
     - 0.8493
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml startup --corner slow_fastrc_cold --samples 0 --out build/crossings/startup_slow_fastrc_cold_1us --at ramp=1e-6``
   * - PTAT reference
     - startup 1us
     - slow_fastrc_hot
     - ``settle_us``
     - at most 2 us
     - 1.0387
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml startup --corner slow_fastrc_hot --samples 0 --out build/crossings/startup_slow_fastrc_hot_1us --at ramp=1e-6``
   * - PTAT reference
     - startup 1us
     - fast_slowrc_cold
     - ``settle_us``
     - at most 2 us
     - 0.7588
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml startup --corner fast_slowrc_cold --samples 0 --out build/crossings/startup_fast_slowrc_cold_1us --at ramp=1e-6``
   * - PTAT reference
     - startup 1us
     - fast_slowrc_hot
     - ``settle_us``
     - at most 2 us
     - 0.9896
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml startup --corner fast_slowrc_hot --samples 0 --out build/crossings/startup_fast_slowrc_hot_1us --at ramp=1e-6``
   * - PTAT reference
     - startup 1ms
     - slow_cold
     - ``settle_us``
     - at most 2 us
     - 0
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml startup --corner slow_cold --samples 0 --out build/crossings/startup_slow_cold_1ms --at ramp=1e-3``
   * - PTAT reference
     - startup 1ms
     - slow_cold_high
     - ``settle_us``
     - at most 2 us
     - 0
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml startup --corner slow_cold_high --samples 0 --out build/crossings/startup_slow_cold_high_1ms --at ramp=1e-3``
   * - PTAT reference
     - startup 1ms
     - fast_hot_low
     - ``settle_us``
     - at most 2 us
     - 0
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml startup --corner fast_hot_low --samples 0 --out build/crossings/startup_fast_hot_low_1ms --at ramp=1e-3``
   * - PTAT reference
     - startup 1ms
     - slow_fastrc_cold
     - ``settle_us``
     - at most 2 us
     - 0
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml startup --corner slow_fastrc_cold --samples 0 --out build/crossings/startup_slow_fastrc_cold_1ms --at ramp=1e-3``
   * - PTAT reference
     - startup 1ms
     - slow_fastrc_hot
     - ``settle_us``
     - at most 2 us
     - 0
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml startup --corner slow_fastrc_hot --samples 0 --out build/crossings/startup_slow_fastrc_hot_1ms --at ramp=1e-3``
   * - PTAT reference
     - startup 1ms
     - fast_slowrc_cold
     - ``settle_us``
     - at most 2 us
     - 0
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml startup --corner fast_slowrc_cold --samples 0 --out build/crossings/startup_fast_slowrc_cold_1ms --at ramp=1e-3``
   * - PTAT reference
     - startup 1ms
     - fast_slowrc_hot
     - ``settle_us``
     - at most 2 us
     - 0
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml startup --corner fast_slowrc_hot --samples 0 --out build/crossings/startup_fast_slowrc_hot_1ms --at ramp=1e-3``
   * - shifters and test mux
     - supplies
     - slow_cold
     - ``atest_max_ua``
     - at most 1 uA
     - 0.01568
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml supplies --corner slow_cold --samples 0 --out build/crossings/supplies_slow_cold``
   * - shifters and test mux
     - supplies
     - slow_cold
     - ``idda_max_ma``
     - at most 10 mA
     - 3.822
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml supplies --corner slow_cold --samples 0 --out build/crossings/supplies_slow_cold``
   * - shifters and test mux
     - supplies
     - slow_cold
     - ``iddd_max_ua``
     - at most 100 uA
     - 0.1065
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml supplies --corner slow_cold --samples 0 --out build/crossings/supplies_slow_cold``
   * - shifters and test mux
     - supplies
     - slow_cold_high
     - ``atest_max_ua``
     - at most 1 uA
     - 0.01738
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml supplies --corner slow_cold_high --samples 0 --out build/crossings/supplies_slow_cold_high``
   * - shifters and test mux
     - supplies
     - slow_cold_high
     - ``idda_max_ma``
     - at most 10 mA
     - 3.842
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml supplies --corner slow_cold_high --samples 0 --out build/crossings/supplies_slow_cold_high``
   * - shifters and test mux
     - supplies
     - slow_cold_high
     - ``iddd_max_ua``
     - at most 100 uA
     - 0.1435
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml supplies --corner slow_cold_high --samples 0 --out build/crossings/supplies_slow_cold_high``
   * - shifters and test mux
     - supplies
     - fast_hot_low
     - ``atest_max_ua``
     - at most 1 uA
     - 0.01427
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml supplies --corner fast_hot_low --samples 0 --out build/crossings/supplies_fast_hot_low``
   * - shifters and test mux
     - supplies
     - fast_hot_low
     - ``idda_max_ma``
     - at most 10 mA
     - 7.603
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml supplies --corner fast_hot_low --samples 0 --out build/crossings/supplies_fast_hot_low``
   * - shifters and test mux
     - supplies
     - fast_hot_low
     - ``iddd_max_ua``
     - at most 100 uA
     - 0.1608
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml supplies --corner fast_hot_low --samples 0 --out build/crossings/supplies_fast_hot_low``
   * - shifters and test mux
     - supplies
     - slow_fastrc_cold
     - ``atest_max_ua``
     - at most 1 uA
     - 0.01567
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml supplies --corner slow_fastrc_cold --samples 0 --out build/crossings/supplies_slow_fastrc_cold``
   * - shifters and test mux
     - supplies
     - slow_fastrc_cold
     - ``idda_max_ma``
     - at most 10 mA
     - 4.78
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml supplies --corner slow_fastrc_cold --samples 0 --out build/crossings/supplies_slow_fastrc_cold``
   * - shifters and test mux
     - supplies
     - slow_fastrc_cold
     - ``iddd_max_ua``
     - at most 100 uA
     - 0.1254
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml supplies --corner slow_fastrc_cold --samples 0 --out build/crossings/supplies_slow_fastrc_cold``
   * - shifters and test mux
     - supplies
     - slow_fastrc_hot
     - ``atest_max_ua``
     - at most 1 uA
     - 0.01545
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml supplies --corner slow_fastrc_hot --samples 0 --out build/crossings/supplies_slow_fastrc_hot``
   * - shifters and test mux
     - supplies
     - slow_fastrc_hot
     - ``idda_max_ma``
     - at most 10 mA
     - 7.192
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml supplies --corner slow_fastrc_hot --samples 0 --out build/crossings/supplies_slow_fastrc_hot``
   * - shifters and test mux
     - supplies
     - slow_fastrc_hot
     - ``iddd_max_ua``
     - at most 100 uA
     - 0.09885
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml supplies --corner slow_fastrc_hot --samples 0 --out build/crossings/supplies_slow_fastrc_hot``
   * - shifters and test mux
     - supplies
     - fast_slowrc_cold
     - ``atest_max_ua``
     - at most 1 uA
     - 0.01545
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml supplies --corner fast_slowrc_cold --samples 0 --out build/crossings/supplies_fast_slowrc_cold``
   * - shifters and test mux
     - supplies
     - fast_slowrc_cold
     - ``idda_max_ma``
     - at most 10 mA
     - 3.925
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml supplies --corner fast_slowrc_cold --samples 0 --out build/crossings/supplies_fast_slowrc_cold``
   * - shifters and test mux
     - supplies
     - fast_slowrc_cold
     - ``iddd_max_ua``
     - at most 100 uA
     - 0.2219
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml supplies --corner fast_slowrc_cold --samples 0 --out build/crossings/supplies_fast_slowrc_cold``
   * - shifters and test mux
     - supplies
     - fast_slowrc_hot
     - ``atest_max_ua``
     - at most 1 uA
     - 0.01583
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml supplies --corner fast_slowrc_hot --samples 0 --out build/crossings/supplies_fast_slowrc_hot``
   * - shifters and test mux
     - supplies
     - fast_slowrc_hot
     - ``idda_max_ma``
     - at most 10 mA
     - 6.142
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml supplies --corner fast_slowrc_hot --samples 0 --out build/crossings/supplies_fast_slowrc_hot``
   * - shifters and test mux
     - supplies
     - fast_slowrc_hot
     - ``iddd_max_ua``
     - at most 100 uA
     - 0.1948
     - met
     - core extracted, rest schematic
     - ``signoff sim crossings/crossings.toml supplies --corner fast_slowrc_hot --samples 0 --out build/crossings/supplies_fast_slowrc_hot``

Findings
--------

Every judged figure is met at every crossing. The points below are what the
runs show beyond the limits.

- **The path gate conducts while VDDA is absent.** The tester's 1.5 V through
  100 ohm drives 4.6 mA (slow corners) to 5.9 mA (fast_hot_low,
  fast_slowrc_hot) into ATEST while VDDA is still below the pin. The pad sits
  at 0.88 to 1.01 V and the path PMOS sees that much gate-source voltage
  (``path_vgs_max_v``), because its gate (pon_b) and its n-well both follow the
  absent VDDA. The current runs through the path PMOS to c4 and through the
  junctions of the path and dump PMOS into VDDA, which the bench's source then
  sinks. It lasts for the whole 100 us in the ``vddd_first`` order and until
  VDDA passes about 1.5 V in the ``vdda_first`` order. Once VDDA is up, the
  path gate sees -9 to -41 mV and the current out of ATEST is 14 to 15 nA of
  junction leakage in both orders (at most 17 nA during the ramps). The judged
  row counts only current out of the pin, so it is met, but the path gate is
  not held off before VDDA arrives. Either the tester must leave ATEST open
  (or at 0 V) until VDDA is up, or the pin needs a path that stays off
  without VDDA.
- mu is 1.0001 at every crossing, as at the locked corners. The least value
  is at 0.1 GHz, where Ld shorts the output, so the row holds with no margin.
- In test mode Q3's VCE falls to 0.403 V at fast_hot_low and 0.407 V at
  slow_fastrc_hot, at the edge of the npn13G2 model's 0.4 V range. The
  test-pin error there is 0.36% and 0.08%.
- The least margins to the limits are the noise figure and S21 at
  slow_fastrc_hot (1.56 dB and 16.7 dB), the trim error at fast_slowrc_cold
  (1.9%) and the 1 us start-up at slow_fastrc_hot (1.04 us).
- The supply-order bench needs a 10 ns step cap. With 100 ns the reference's
  pair stopped on a too-small step at slow_cold_high when VDDD came up and the
  DAC moved from code 0 to code 16.
