.subckt level_shift vdda vddd vss in out outb

* INPUT INVERTER ON VDDD
Xinvp inb in vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u ; sized like the kit buffer input
Xinvn inb in vss vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u

* LATCH
* The pull-downs must overpower the pull-ups with only 1.08 V on their gates
* at slow_cold, hence wide short NMOS against narrow long PMOS.
Xpull_x x in vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xpull_y y inb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xload_x x y vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xload_y y x vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* POWER-UP DEFAULT
* While VDDD is absent both pull-downs are off, so the latch would power up
* at random. The keeper and the two capacitors tip it to x high, y low (out
* low, outb high) for fast and slow VDDA ramps alike.
Xkeep y x vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so pull_x still wins when x falls
Xcap_x x vdda cap_cmim w=7u l=7u ; smallest MIM, about 75 fF
Xcap_y y vss cap_cmim w=7u l=7u

* OUTPUT INVERTERS
* sized for the test-mux transmission-gate inputs
Xoutp out x vdda vdda sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xoutn out x vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xoutbp outb y vdda vdda sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xoutbn outb y vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends level_shift
