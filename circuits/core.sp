* Drawn core: LNA transistors, replica, trim DAC and bias mirror
.subckt core vdda vss vbp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 b1 e1 ed c2 vcas vcas_t c4
xdac vdda vss vbp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vb trim_dac
xmirror vb fb1 fb3 vss bias_mirror
xlna b1 e1 ed c2 vcas fb3 vcas_t c4 vss lna
xfeed fb1 b1 vss wire_feed
.ends core

* WIRE LOADS
* Estimated until the core is drawn: the Rfeed route from the mirror array
* to the Q1 array, about 60 um of Metal2.
.subckt wire_feed a b vss
rwire a b 2
cwire b vss 6f
.ends wire_feed
