.subckt test_mux vdda vss c4 atest pon pon_b don don_b

* PATH GATE, C4 TO ATEST
* The pin sits at 1.4 to 1.6 V, where the NMOS barely conducts, so the PMOS
* carries the current and is sized for about 120 ohm at 1.4 V.
Xpathp c4 pon_b atest vdda sg13_hv_pmos w=160u l=0.45u as=54.4p ad=54.4p ps=320.7u pd=320.7u
Xpathn c4 pon atest vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; helps only below 1.2 V, kept small for leakage

* DUMP GATE, C4 TO VDDA
* Near vdda only the PMOS conducts. Its off-state leakage adds to the
* test-pin current, so it is sized for a 25 mV drop and no wider.
Xdumpp c4 don_b vdda vdda sg13_hv_pmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u
Xdumpn c4 don vdda vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends test_mux
