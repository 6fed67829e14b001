* Drawn core: LNA transistors, replica, trim DAC and bias mirror
.subckt core vdda vss vbp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 b1 e1 ed c2 vcas vcas_t c4
xdac vdda vss vbp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vb trim_dac
* The Rfeed group ends on the drawn base trunk, so fb1 is b1.
* Q1's collector, the replica's collector and emitter and Qref's emitter are
* brought up to this level, so the benches probe them by one name in both views.
xmirror vb b1 fb3 vss qref_emitter bias_mirror
xlna b1 e1 ed c2 vcas fb3 vcas_t c4 vss casc rep re3 lna
.ends core
