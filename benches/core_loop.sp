* core_loop: bias loop of the drawn core, DAC input modulated
* The DAC output drives vb, where Qref with Rref and Cdec close a loop. A small
* AC current on the reference diode modulates every DAC source, and the response
* of Q1's collector current shows any peaking of that loop.

* SUPPLY
vvdda vdda 0 dc {vdd}

* REFERENCE DIODE
* five DAC unit devices carry five times the 3.2 uA reference, as in ptat_ref
iref vbp 0 dc 16u ac 1u
xmd1 vbp vbp vdda vdda sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmd2 vbp vbp vdda vdda sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmd3 vbp vbp vdda vdda sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmd4 vbp vbp vdda vdda sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmd5 vbp vbp vdda vdda sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* CODE 16
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc {vdd}
vtb0 tb0 0 dc {vdd}
vtb1 tb1 0 dc {vdd}
vtb2 tb2 0 dc {vdd}
vtb3 tb3 0 dc {vdd}
vtb4 tb4 0 dc 0

* CASCODE BIASES
* the cascode_bias divider's ratios at 1.8 V
vvcas vcas 0 dc {0.596*vdd}
vvcas_t vcas_t 0 dc {0.904*vdd}

* EMITTER COIL AND BYPASS
lls e1 els 0.3n
rls els ed 0.3
cbyp ed 0 58.8p

* LOADS
* The sense source carries Q2's collector current, which is Q1's less two base currents.
vsense vdda load dc 0
rload load c2 1
rc4 vdda c4 1k

xdut vdda 0 vbp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 b1 e1 ed c2 vcas vcas_t c4 core

.control
op
let ic_dc = 1000 * i(vsense)
echo "Q1 collector current at the operating point: $&ic_dc mA"
ac dec 20 1k 3g
let response = mag(i(vsense))
let ratio = response / response[0]
let peaking = 20 * log10(vecmax(ratio))
let vb_ratio = mag(v(xdut.vb)) / mag(v(xdut.vb))[0]
let node_peaking = 20 * log10(vecmax(vb_ratio))
echo "peaking of Q1's collector current $&peaking dB, of vb $&node_peaking dB"
let larger = peaking
if node_peaking > peaking
  let larger = node_peaking
end
echo "vb_peaking_db = $&larger"
.endc
.end
