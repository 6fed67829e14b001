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
   (ΔVBE/R, start-up)   ▲ t[4:0]          Qref, VB     │  Q1, 50 units, Cex
                        │                 │ Rfeed ─────┼──► base ◄── Lg ◄── Cin ◄─┬── RFIN
                        │                 │            │  emitter ── Ls ── Re ‖ Cbyp   │
 SCLK SDI LOAD RSTN ─► ctrl (VDDD) ─► buffers, level shifters                Lsh + Rsh to VSS
                                          │       50·Rfeed ──► Q3 replica + Q4 cascode (Vcas_t)
                                          └──► test_mux: Q4 collector ─► ATEST, or ─► VDDA
```

## Results

Every figure below comes from the schematic: all blocks as kit transistors,
resistors and capacitors, with estimated wire loads and lumped Q = 15 coils. The
core is not drawn yet, so no figure is from an extracted layout. Each was made
by `signoff sim signoff/ganmatch.toml BENCH --corner CORNER` (one bench at one
corner), and `make test` on a clean clone gave the same figures. The noise
figure is a `.noise` estimate referred to 290 K.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| Noise figure at 2.45 GHz | at most 3.3 dB | 1.10 dB | 1.51 dB (slow_hot) | lna_sp |
| S21, 2.4 to 2.5 GHz | at least 13 dB | 18.39 dB | 16.90 dB (slow_hot) | lna_sp |
| S11, 2.4 to 2.5 GHz | at most -8 dB (stretch -10 dB) | -16.80 dB | -12.56 dB (slow_hot) | lna_sp |
| Stability mu, 0.1 to 10 GHz | at least 1 | 1.0001 | 1.0001 (every corner) | lna_sp |
| Collector current after trim | within 5% | 0.39% | 3.14% (slow_hot) | trim |
| The same, 20 mismatch seeds at tt | within 5% | 2.36% worst | | trim |
| Test pin times 50 against Q1, ATEST at 1.4 and 1.6 V | within 3% | 0.28% | 0.41% (fast_cold) | testmode |
| The same, 20 mismatch seeds at tt | within 3% | 2.26% worst | | testmode |
| Reference settled after VDDA passes 1.71 V, 1 us to 1 ms ramps | at most 2 us | 1.10 us (1 us ramp) | 1.40 us (slow_hot, 1 us ramp) | startup |
| Supply current, test mode off | at most 10 mA | 5.41 mA | | whole |
| Gain of a -40 dBm tone after power-up and serial load | at least 13 dB | 18.43 dB | 17.23 dB (slow_hot) | whole |
| IIP3, two tones at 2.44 and 2.45 GHz (stretch) | at least -12 dBm | -11.75 dBm | | iip3 |

![S-parameters at tt](doc/lna_sp_tt.png)

The plot is made by `doc/plot.py` from the lna_sp run at tt (schematic,
trimmed code 16). At tt the ramps of 10 us, 100 us and 1 ms settle before VDDA passes 1.71 V
(0 us). The startup row was run at every corner with the 1 us and 1 ms ramps,
and at tt with all four. The bias current moves by 1.22 %/V over 1.71 to
1.89 V at fast_hot (`line` bench). At the reset code Q1's VCE is 0.55 V at slow_cold and 0.52 V
at slow_hot (testmode runs). At the trimmed code it is 0.51 V at slow_cold and 0.47 V at
slow_hot (lna_sp runs). The trimmed codes were 16 at tt, 24 at the slow corners and 9 at the fast
corners. At every corner mu reaches its least value at 0.1 GHz, where Ld
shorts the output and mu is 1/abs(S22), just above 1. Rows not met and parts
not yet built are listed in `signoff/pending`. After `make test` the table of
every row at every corner is in `build/signoff/ganmatch/spec/table.md`.

## Known limits

- The core is not drawn, so every RF figure is from the schematic with
  estimated wire loads, while the specification judges the extracted core.
- mu sits just above 1 at 0.1 GHz at every corner, where the output is a
  nearly lossless reactance.
- At fast_hot with ATEST forced at 1.4 V, Q4's VCE is 0.397 V, at the edge
  of the npn13G2 model's 0.4 V range; the test-pin error there is 0.35%.
- At fast_hot the delta-VBE pair and its zero-state shunt run below the
  npn13G2 model's stated VBE range (0.56 to 0.62 V against 0.65 V), because
  lifting them into range would cost about 0.35 mA against the reference's
  0.05 mA budget.
- The Verilog-A model, the logic bench, the reset test and the OpenROAD flow
  of the register are not built yet.
- The blocks' shortest benches have not been run at the crossings of the
  specification's ranges (slow and cold, fast and hot at low supply, passives
  against transistors), so the corners are not closed.

## Ports

| Port | Supply | Function |
|---|---|---|
| RFIN, RFOUT | | 50 ohm RF ports, AC coupled by MIM; RFIN has a DC path to VSS through the shunt coil |
| VDDA | 1.71 to 1.89 V | analog supply |
| VDDD | 1.08 to 1.32 V | logic supply |
| VSS | | common ground and substrate |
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

The tester trims at 27 C and 1.80 V: in mode 01 with ATEST at 1.5 V it steps the
code and keeps the one that puts 50 times the pin current nearest the target.
`make size BETA=100 RS=50 F=2.45e9` prints that target (4.94 mA with Ls of
0.3 nH), and it scales with absolute temperature.

## Set-up

The project needs these tools on the machine: `signoff` (the sign-off command),
ngspice 45 with XSPICE d_cosim, Icarus Verilog, the IHP SG13G2 kit under
`PDK_ROOT`, GNU make and Python 3 with pytest and matplotlib. `signoff` is the
project's sign-off: only a last line of SIGNOFF PASS is signed off, and SIGNOFF
OPEN means that every failure is on the pending list.

    make all     # builds the register for d_cosim, then simulates the whole circuit at tt
    make test    # pytest, then signoff run on each configuration in signoff/

Other targets: `make size BETA=100 RS=50 F=2.45e9`, `make sim CORNER=slow`
(lna_sp, `.sp` and `.noise` on the whole circuit), `make trim CORNER=fast`,
`make testmode`, `make whole`, `make startup`, `make line CORNER=fast_hot`.
CORNER takes tt, slow, fast, all, or a corner's name.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; `generate.py` types out the five regular ones |
| rtl/ | the serial register and its d_cosim wrapper |
| ganmatch/ | sizing, the command benches and their measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, planted faults |
| doc/ | design review and design failures |
