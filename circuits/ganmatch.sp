* ganmatch: 2.45 GHz LNA with trimmed PTAT bias and test mode
.subckt ganmatch rfin rfout atest vdda vddd vss vssrf trim0 trim1 trim2 trim3 trim4 path_en dump_n

* LOGIC BUFFERS AND LEVEL SHIFTERS
xbuf0 trim0_d trim0 vddd vss sg13g2_buf_1
xbuf1 trim1_d trim1 vddd vss sg13g2_buf_1
xbuf2 trim2_d trim2 vddd vss sg13g2_buf_1
xbuf3 trim3_d trim3 vddd vss sg13g2_buf_1
xbuf4 trim4_d trim4 vddd vss sg13g2_buf_1
xbufp path_d path_en vddd vss sg13g2_buf_1
xbufd dump_d dump_n vddd vss sg13g2_buf_1
xshift0 vdda vddd vss trim0_d t0 tb0 level_shift
xshift1 vdda vddd vss trim1_d t1 tb1 level_shift
xshift2 vdda vddd vss trim2_d t2 tb2 level_shift
xshift3 vdda vddd vss trim3_d t3 tb3 level_shift
xshift4 vdda vddd vss trim4_d t4 tb4 level_shift
xshiftp vdda vddd vss path_d pon pon_b level_shift
* The shifters power up low, so the dump enable is the inverted output.
xshiftd vdda vddd vss dump_d don_b don level_shift

* BIAS
xref vdda vss vbp ptat_ref
xcas vdda vss vcas vcas_t cascode_bias

* CORE AND TEST MUX
xcore vdda vss vbp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 b1 e1 ed c2 vcas vcas_t c4 core
xmux vdda vss c4 atest_pad pon pon_b don don_b test_mux

* INPUT MATCH
xcin rfin g1 cap_cmim w=75u l=75u ; 8.4 pF, under 8 ohm at 2.45 GHz
* The shunt coil grounds RFIN at DC for the ESD diodes. It returns on VSS, because
* on VSSRF a bond shared with the emitter current fed Q1's emitter voltage back to
* RFIN (mu -1.0 at 0.8 GHz on one 1 nH bond a port). It needs no damping resistor,
* because the damped bypass below leaves Q1 no negative input resistance.
xlsh rfin vss coil l=15n
xlg g1 b1 coil l=5.4n ; tunes out Q1's 0.8 pF and the reactance that Rbyp adds
xls e1 ed coil l=0.38n ; with the bank's path, Re(Zin) near 50 ohm at the board behind the mount's bonds

* EMITTER BYPASS
* 21 plates of 8.4 pF beside Ls, outside the drawn core, in series with 3 ohm.
* Below the Ls-Cbyp resonance the emitter looks capacitive, which with Q1's
* current gain gives a negative input resistance. Rbyp makes the emitter lossy
* there while beta is still partly real, and the large bank keeps that
* resonance near 0.7 GHz, so 3 ohm is enough at every corner.
xrbyp ed_rt ed_byp vss rppd w=40u l=0.2u ; 3 ohm
xcbyp_01 ed_byp vssrf cap_cmim w=75u l=75u
xcbyp_02 ed_byp vssrf cap_cmim w=75u l=75u
xcbyp_03 ed_byp vssrf cap_cmim w=75u l=75u
xcbyp_04 ed_byp vssrf cap_cmim w=75u l=75u
xcbyp_05 ed_byp vssrf cap_cmim w=75u l=75u
xcbyp_06 ed_byp vssrf cap_cmim w=75u l=75u
xcbyp_07 ed_byp vssrf cap_cmim w=75u l=75u
xcbyp_08 ed_byp vssrf cap_cmim w=75u l=75u
xcbyp_09 ed_byp vssrf cap_cmim w=75u l=75u
xcbyp_10 ed_byp vssrf cap_cmim w=75u l=75u
xcbyp_11 ed_byp vssrf cap_cmim w=75u l=75u
xcbyp_12 ed_byp vssrf cap_cmim w=75u l=75u
xcbyp_13 ed_byp vssrf cap_cmim w=75u l=75u
xcbyp_14 ed_byp vssrf cap_cmim w=75u l=75u
xcbyp_15 ed_byp vssrf cap_cmim w=75u l=75u
xcbyp_16 ed_byp vssrf cap_cmim w=75u l=75u
xcbyp_17 ed_byp vssrf cap_cmim w=75u l=75u
xcbyp_18 ed_byp vssrf cap_cmim w=75u l=75u
xcbyp_19 ed_byp vssrf cap_cmim w=75u l=75u
xcbyp_20 ed_byp vssrf cap_cmim w=75u l=75u
xcbyp_21 ed_byp vssrf cap_cmim w=75u l=75u

* OUTPUT TANK
* loaded Q of 3.2 at c2, centred on 2.49 GHz
xld vdda c2 coil l=1n
xct c2 vdda cap_cmim w=47.4u l=47.4u ; 3.4 pF
xrq vdda c2 vss rppd w=2u l=1.68u ; 252 ohm de-Q for MIM spread
xcout c2 rfout cap_cmim w=29u l=29u ; 1.26 pF, with Ct sets the 50 ohm output match

* ESD
* The kit's 2 kV pair at each pad, about 30 fF a diode. The rail clamp between
* VDDA and VSS is the chip's. RFIN's diode to ground sits beside the shunt coil on
* VSS, and the anti-parallel pair takes a discharge from VSSRF on to VSS.
xesd_in_p vdda rfin vss diodevdd_2kv
xesd_in_n vdda rfin vss diodevss_2kv
xesd_out_p vdda rfout vss diodevdd_2kv
xesd_out_n vdda rfout vss diodevss_2kv
xesd_test_p vdda atest vss diodevdd_2kv
xesd_test_n vdda atest vss diodevss_2kv
xesd_gnd_up vdda vssrf vss diodevss_2kv
xesd_gnd_down vdda vss vssrf diodevss_2kv

* SUPPLY DECOUPLING
* Damped, so the tank's RF current returns through the VDDA pads and not through
* VSS, which holds Q2's base. Through VSS it bounced Q2's base with the output
* current, and Q1's collector-base capacitance fed that back to the input (mu
* 0.94 near 3.5 GHz on 1 nH bonds). 30 ohm also damps the bonds' supply resonance.
xrdec vdda_dec vss vss rppd w=4u l=0.2u ; 30 ohm
xcdec1 vdda vdda_dec cap_cmim w=75u l=75u
xcdec2 vdda vdda_dec cap_cmim w=75u l=75u
xcdec3 vdda vdda_dec cap_cmim w=75u l=75u
xcdec4 vdda vdda_dec cap_cmim w=75u l=75u

* WIRE LOADS
* RF input route, pad to Cin, about 100 um of TopMetal2
cwrfin rfin vss 15f
* RF output route, Cout to pad
cwrfout rfout vss 15f
* Core to the VSSRF pads through the Cbyp bank: the partial inductance of the
* floorplanned path, TopMetal1 feed, plates and Metal5 straps (layout/bank.py).
* With the inductor on ed itself the model bench's DC sweep of the code took
* six times as long.
rwed ed ed_bank 0.05
lbank ed_bank ed_rt 68p
cwed ed vss 10f
* test pin route from the mux to its pad
rwatest atest_pad atest 5
cwatest atest_pad vss 20f
.ends ganmatch
