# ganmatch

ganmatch is a 2.45 GHz low-noise amplifier IP for a short-range receiver on IHP
SG13G2. A cascode npn13G2 stage with inductive emitter degeneration and a
series base coil sets the noise match and the 50 ohm input match together. The
input transistor runs at its noise-optimal collector current, proportional to
absolute temperature, from a self-biased delta-VBE reference through a 5-bit
trim DAC and a bias mirror. A serial register on the 1.2 V logic supply holds
the trim code and a production test mode, in which a 1:50 replica of the input
transistor sends its current to the analog test pin.

```
 VDDA ─┬───────────────┬──────────────────────────────┬──── Ld ‖ Ct ‖ Rq ──┬── Cout ── RFOUT
       │               │                              │                    │
   ptat_ref ──vbp──► trim_dac ──Idac──► bias_mirror   │  Q2 cascode (Vcas)◄┘
   (ΔVBE/R, start-up)   ▲ t[4:0]          Qref, VB     │  Q1, 100 units, Cex
                        │                 │ Rfeed ─────┼──► base ◄── Lg ◄── Cin ◄─┬── RFIN
                        │                 │            │  emitter ─ Ls ─ Re, Rbyp·Cbyp │
 SCLK SDI LOAD RSTN ─► ctrl (VDDD) ─► buffers, level shifters                  Lsh to VSS
                                          │       50·Rfeed ──► Q3 replica + Q4 cascode (Vcas_t)
                                          └──► test_mux: Q4 collector ─► ATEST, or ─► VDDA
```

## Results

The datasheet is `doc/datasheet.rst`: the design, ports and register, the
electrical table at the five corners on the schematic and the extracted core,
the noise match, the benches, the model against the transistors, the logic and
flow figures, the main curves and the layout.

The core (Q1 with the replica and Qref, Q2, Q4, the trim DAC and the bias mirror)
is drawn in Magic (`layout/core.tcl`, 306 by 218 um, `doc/core_layout.png`) and
passes the kit's DRC and LVS (`signoff run signoff/core.toml`). The large MIMs
(Cbyp, the decoupling) and the coils stay outside it. The extracted columns come
from the signoff run of 4ffcc8b (`signoff run signoff/ganmatch.toml` on this
machine, as `.ci/run` runs it), in which every bench simulates the extracted
core (capacitance only) with the other blocks as schematic. The schematic column
comes from `make schematic_rf` (lna_sp with `--schematic` at each corner) on the
same commit, and the DC rows equal the extracted ones, because the extraction
adds only capacitance. The locked RF rows are taken at the pads on an ideal
ground, from ngspice's sp analysis between 50 ohm port sources. The mount
columns come from the `mount` and `mount_stability` decks of the same run, on
the reference mount of the datasheet (every pad through its bond, 0.25 and
0.75 nH, k = 0.3 between neighbours, the RF ports at the bonds' board ends, the
Cbyp bank's path at its estimate and at twice it). The noise figure is the
`.noise` estimate referred to 290 K, which the sp analysis's NF matches within
0.0002 dB. The logic and flow rows come from the same run, and the bias loop
from `signoff run signoff/core.toml` on the same commit. The model row comes
from the model bench at the five corners (`signoff sim`) on 4c84d60, after
the bank's path was added to the model.

| Row | Limit | Schematic, worst | Extracted, tt | Extracted, worst corner | Mount, worst corner | Margin (worst of both) |
|---|---|---|---|---|---|---|
| Noise figure at 2.45 GHz | at most 3.3 dB | 1.97 dB (slow_hot) | 1.43 dB | 2.03 dB (slow_hot) | 2.14 dB (slow_hot, 0.75 nH, bank 136 pH) | 35% |
| S21, 2.4 to 2.5 GHz | at least 13 dB | 15.52 dB (slow_hot) | 16.39 dB | 14.95 dB (slow_hot) | 14.69 dB (slow_hot, 0.25 nH, bank 136 pH) | 13% |
| S11, 2.4 to 2.5 GHz | at most -8 dB (stretch -10 dB) | -9.85 dB (fast_cold) | -26.98 dB | -14.32 dB (slow_hot) | -11.79 dB (slow_hot, 0.75 nH) | 47% |
| Stability mu, 0.1 to 10 GHz at the pads, 0.1 to 20 GHz on both mounts | at least 1 | 1.0001 | 1.0001 | 1.0001 (every corner) | 1.00006 (fast corners) | none, see below |
| mu on the reference mount where abs(S21) exceeds 1, bonds at 0 and 1 nH | at least 1 | | | | 1.0208 (fast_hot, 1 nH) | 2.1% |
| mu on the mount short of pads where abs(S21) exceeds 1, one bond of 0.25 to 1 nH a port | at least 1 | | | | 1.0186 (fast_hot, 0.5 nH) | 1.9% |
| Ringing after a kick into VSSRF, ports open, shorted and on 1 nH, last swing over first (mount) | at most 0.1 | | | | 0.017 (slow_hot, 1 nH ports) | 83% |
| Collector current after trim | within 5% | | 0.27% | 1.38% (fast_cold) | | 72% |
| The same with 20 mismatch samples at every corner | within 5% | | | 3.79% (fast_cold), sigma 0.56 to 0.80% | | 24% |
| Test pin times 50 against Q1, ATEST at 1.4 and 1.6 V | within 3% | | 0.39% | 0.54% (fast_cold) | | 82% |
| The same, 20 mismatch samples at tt | within 3% | | | 1.14%, sigma 0.46% | | 62% |
| Reference settled after VDDA passes 1.71 V, 1 us to 1 ms ramps | at most 2 us | | | 1.13 us (slow_hot, 1 us ramp) | | 44% |
| Supply current, test mode off | at most 10 mA | | 5.53 mA | | | 45% |
| Gain of a -40 dBm tone after power-up and serial load | at least 13 dB | | 16.50 dB | 15.31 dB (slow_hot) | | 18% |
| IIP3, two tones at 2.44 and 2.45 GHz (stretch) | at least -12 dBm | | -9.30 dBm | | | 2.70 dB |
| Verilog-A model against the extracted transistors, NF (model bench) | within 0.4 dB | | 0.09 dB | 0.16 dB (slow_hot) | | 60% |
| Logic testbench, failed checks of 36021 (RTL, Icarus) | 0 | | 0 | | | |
| Reset test, unknown outputs of 1984 checks (RTL, Icarus) | 0 | | 0 | | | |
| Routed register, DRC violations (OpenROAD flow) | 0 | | 0 | | | |
| Routed register, setup and hold slack, slow and fast, 5% derate (routed netlist, OpenSTA) | at least 0 | | | 23.72 ns setup, 0.132 ns hold | | |
| Peaking of the bias loop (core alone, `signoff/core.toml`) | at most 3 dB | | 0 dB | 0 dB (slow_hot, fast_cold) | | |

The trimmed codes are 16 at tt, 25 at the slow corners and 8 at the fast
corners. At 2.45 GHz NF sits 0.18 to 0.34 dB above NFmin, with abs(Gamma_opt)
0.34 to 0.37 (datasheet, Noise match at 2.45 GHz); one attempt to move it, a
larger Cex, is recorded in the design review and not adopted. On the mount the
0.75 nH bonds set NF at every corner, and S11 is worst at 0.75 nH. A mount
short of pads (one bond a ground or supply port) stays stable at every corner;
its gain and match are printed and gate nothing (S21 12.93 dB at slow_hot with
0.75 nH bonds). The crossings of the specification's ranges are in
`doc/crossings.rst` (`make crossings`, outside CI, run before the benches
became decks). `signoff/pending` lists the planted strap from VSSRF to VSS,
which no row catches (see Known limits), and the parts not built yet. After
`make test` the table of every row is in `build/signoff/ganmatch/spec/table.md`.

Every transistor bench is a plain ngspice deck in `benches/`, and the trim
search is one file, `benches/search.inc` (datasheet, Benches). On the extracted
core the decks reproduce the command benches of 90d60cd at every corner: the
same codes, RF figures within 0.0005 dB and the trim rows to the last digit;
the gain, IIP3 and test-pin figures that moved are explained in the datasheet.
CPU seconds of the benches in the clean-clone CI run of 77a659b (8 cores,
nothing else running), from the times of their run folders: trim 1844 (105
runs), testmode 798, mount 768, model 699, whole 493, startup 329,
mount_stability 273, lna_sp 178, iip3 125, flow 62, 5569 in all. The longest
runs were the model bench at fast_hot (265 s, its DC sweep of the code) and
the mount deck at fast_hot (211 s). The model bench now steps the code by
operating points and took 110 s at fast_hot (`signoff sim`, see Design
failures). `make test` took 1077 s: `signoff run signoff/core.toml` 28 s, and
`signoff run signoff/ganmatch.toml` 1032 s (spec 738 s, faults 293 s).
`.ci/run` prints each configuration's time.

## Known limits

- The planted strap from VSSRF to VSS on the die (`vssrf_strap`) is not caught.
  A strapped part still has a bond on each ground on the mount short of pads,
  and the two 1 nH bonds in parallel keep mu over the gain band at 1.017 or
  more at every corner (the fault's run in the signoff run of 4ffcc8b). What
  the split ground protects shows in the schematic case `grounds_joined`: with
  the grounds joined and one ground bond, mu falls to 0.49 to 0.91 (`make
  case` at the five corners on 4ffcc8b, schematic). The strap
  stays in the configuration and in `signoff/pending`, so `signoff run
  signoff/ganmatch.toml` ends SIGNOFF OPEN. The shunt coil returned on VSSRF,
  planted as `shunt_coil_on_vssrf`, and the undamped decoupling, planted as
  `decoupling_undamped`, are caught at every corner.
- The block's decoupling sits behind 30 ohm so that the output tank's RF
  current returns through the VDDA pads. Undamped decoupling between VDDA and
  VSS beside the block would bring back the feedback that `decoupling_undamped`
  shows.
- The locked mu row sits at 1.0001 at 0.1 GHz at every corner, where the output
  is a nearly lossless coil, and so do the mounts' mu rows over 0.1 to 20 GHz.
  Their rows over the gain band are the ones that move.
- On the mount short of pads S21 falls below 13 dB at the slow corners with
  long bonds (12.93 dB at slow_hot with 0.75 nH). Only its stability is a row.
- The input power rating is +2 dBm, set by Q1's reverse base-emitter peak
  reaching BVEBO (1.0 V) at +2.02 dBm at fast_cold on the reference mount.
  IIP3 on the mount at fast_cold is -12.75 dBm, below the -12 dBm of the
  stretch row, which is taken at tt at the pads (`make large_signal`, outside
  CI, on aaf7ca7, extracted core).
- The reference's delta-VBE pair runs at 0.56 to 0.63 V of VBE at fast_hot,
  below the npn13G2 model's 0.65 V (DC operating point of the whole circuit at
  fast_hot and code 8 on 6c2477c, reference as schematic; datasheet,
  Integration, Supply currents). Bringing it into range would take about ten
  times the reference's current. A schematic case with the pair at four times
  the density (`make case CASE=ptat_dense BENCH=trim CORNER=fast_hot`) moved the
  trimmed current at fast_hot from 1.09% to 0.43%.
- b1 carries 76 fF and e1 88 fF to ground from the drawn arrays (the core's
  extraction that every signoff run makes, 76.2 and 88.0 fF to VSS, read on
  6c2477c).
- With VDDA off, a tester that holds ATEST at 1.5 V drives 5.2 to 6.6 mA into
  the pin through its ESD diode and the path gate to VDDA (supply-order bench
  at the five corners and the seven crossings, `signoff sim
  crossings/crossings.toml supplies`, on 6c2477c, extracted core). ATEST must
  be forced only once VDDA is up.
- A reset closes the dump switch at once, without the dead time of a mode
  change, so a tester resets only with the register in a dump mode.
- The Verilog-A model reads the noise figure 0.05 to 0.16 dB below the
  transistors and S21 0.14 to 0.30 dB above them (model bench at the five
  corners on 4c84d60).
- The second band and the drawn reference, cascode bias, level shifters and
  test mux are not built yet. Each is a row of `signoff/pending`.

## Ports

| Port | Supply | Function |
|---|---|---|
| RFIN, RFOUT | | 50 ohm RF ports, AC coupled by MIM, each with the kit's ESD diode pair; RFIN has a DC path to VSS through the shunt coil |
| VDDA | 1.71 to 1.89 V | analog supply |
| VDDD | 1.08 to 1.32 V | logic supply |
| VSS | | substrate and every return but Q1's emitter current (3 pads) |
| VSSRF | | return of Q1's emitter current through Cbyp (4 pads, joined to VSS by an anti-parallel diode pair) |
| ATEST | VDDA | test pin, forced by the tester at 1.4 to 1.6 V, sinks Ic/50 in mode 01 |
| SCLK, SDI, LOAD, RSTN | VDDD | serial load, asynchronous reset (low) |
| SDO | VDDD | serial readback |

## Register

The register shifts on the rising SCLK while LOAD is low, most significant bit
first, and updates on the rising SCLK that sees LOAD high. A mode change opens
both test-mux gates for two SCLK cycles before the new one closes, so the tester
gives four more SCLK cycles after LOAD.

| Bits | Field | Reset | Function |
|---|---|---|---|
| 4:0 | trim | 10000 | DAC code, Idac = Iu (48 + code) |
| 6:5 | mode | 00 | 01 replica to ATEST; 00, 10 and 11 replica to VDDA |

The tester trims at 27 C and 1.80 V: in mode 01 with ATEST at 1.5 V it finds by
successive approximation the highest code that keeps 50 times the pin current at
or below the target, and keeps that code or the next, whichever is nearer.
`make size BETA=100 RS=50 F=2.45e9` prints that target (5.03 mA with Ls of
0.38 nH, 100 emitters, 2 replica units), and it scales with absolute temperature.

## Set-up

The project needs these tools on the machine: `signoff` (the sign-off command),
ngspice 45 with XSPICE d_cosim, Icarus Verilog, OpenVAF, Magic, Netgen, KLayout,
Yosys, OpenROAD with OpenSTA, OpenROAD-flow-scripts under `FLOW_HOME`, the IHP
SG13G2 kit under `PDK_ROOT`, GNU make and Python 3 with pytest and matplotlib. `signoff` is the
project's sign-off: only a last line of SIGNOFF PASS is signed off, and SIGNOFF
OPEN means that every failure is on the pending list.

    make all     # builds the register for d_cosim, the model and the core, then simulates the whole circuit at tt
    make test    # pytest, then signoff run on each configuration in signoff/

Other targets: `make size BETA=100 RS=50 F=2.45e9` (LS=0.3n optional), `make sim CORNER=slow`
(lna_sp, sp and `.noise` on the whole circuit), `make trim CORNER=fast`,
`make testmode`, `make whole CORNER=tt`, `make startup CORNER=tt`, `make mount CORNER=tt` (the
reference mount), `make stability CORNER=slow_hot` (mu on the reference mount), `make line
CORNER=fast_hot`, `make ratings CORNER=slow_hot` (what the absolute maximum
ratings rest on), `make large_signal` (compression, IIP3 and the input rating
on the reference mount at tt, slow_hot and fast_cold, about 20 minutes on 8 cores), `make layout`, `make layout_png`, `make crossings`, `make
sweeps` (the model over frequency, power, code and temperature, records in
`doc/sweeps`), `make schematic_rf`, `make datasheet RUN_NAME=...` (the datasheet's tables and plots from a whole run and the
sweeps) and `make case CASE=emitter_bus_matched BENCH=trim CORNER=slow_hot`
(CASE also takes a planted fault's name). CORNER takes tt,
slow, fast, all, or a corner's name, and has no default. The kit's KLayout deck,
which signoff's DRC runs, holds the LU.b and wide-line spacing rules, so the
project keeps no script of its own for them.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; `generate.py` types out the five regular ones |
| rtl/ | the serial register, its d_cosim wrapper, and its testbench and reset test (rtl/tb) |
| model/ | the Verilog-A model of the amplifier |
| flow/ | the OpenROAD flow configuration and constraints of the register |
| ganmatch/ | sizing, the trim and model commands, the logic and flow commands, the large-signal figures from their runs, and the datasheet's tables, curves and sweeps |
| layout/ | the Magic script of the core, its strip arithmetic and its plot |
| benches/ | every transistor bench as a plain ngspice deck, and the trim search that they include |
| crossings/ | the configuration and runner of the crossings, outside CI |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest cases, planted faults, schematic cases |
| doc/ | datasheet, design review, design failures, crossings, model sweep records |
