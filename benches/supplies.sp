* supplies: both supplies ramped in either order, register at reset, tester on ATEST
.include circuits/ganmatch.sp
* a 1 Tohm shunt on every node keeps the long rppd chains from a singular matrix
* VDDD's peak is a spike of about 10 ns as the shifters flip, which the default
* reltol samples too coarsely (0.09 uA at tt against 0.17 uA at 1e-4 and 1e-5).
* With the default reltol and 100 ns steps the reference's pair also stopped on
* a too-small step at slow_cold_high when VDDD came up.
.option rshunt=1e12 method=gear reltol=1e-4 itl4=100

* Two copies of the part run side by side, one for each supply order. Each
* supply ramps from 0 V to its corner value in 10 us, the later one 100 us
* after the earlier, and the run ends 20 us after the later one settles.

* PART A, VDDA FIRST
vvdda_a vdda_a 0 pwl(0 0 10u {vdd})
vvddd_a vddd_a 0 pwl(0 0 100u 0 110u {vddd})

* PART B, VDDD FIRST
vvdda_b vdda_b 0 pwl(0 0 100u 0 110u {vdd})
vvddd_b vddd_b 0 pwl(0 0 10u {vddd})

* REGISTER AT RESET
* Code 16 with path_en and dump_n low. The high bit copies VDDD, so every
* output follows the logic supply as the register's own drivers would.
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vpath path_en 0 dc 0
vdump dump_n 0 dc 0
etrim4_a trim4_a 0 vddd_a 0 1
etrim4_b trim4_b 0 vddd_b 0 1

* TESTER ON ATEST
* 1.5 V through 100 ohm from the start
vforce_a force_a 0 dc 1.5
rforce_a force_a atest_a 100
vforce_b force_b 0 dc 1.5
rforce_b force_b atest_b 100

* RF PORTS, TERMINATED
rsource_a rfin_a 0 50
rload_a rfout_a 0 50
rsource_b rfin_b 0 50
rload_b rfout_b 0 50

xdut_a rfin_a rfout_a atest_a vdda_a vddd_a 0 0 trim0 trim1 trim2 trim3 trim4_a path_en dump_n ganmatch
xdut_b rfin_b rfout_b atest_b vdda_b vddd_b 0 0 trim0 trim1 trim2 trim3 trim4_b path_en dump_n ganmatch

.control
save i(vvdda_a) i(vvddd_a) i(vforce_a) v(xdut_a.pon) v(xdut_a.pon_b) v(xdut_a.c4) v(xdut_a.atest_pad)
save i(vvdda_b) i(vvddd_b) i(vforce_b) v(xdut_b.pon) v(xdut_b.pon_b) v(xdut_b.c4) v(xdut_b.atest_pad)
tran 1n 130u 0 100n

* FIGURES OF EACH PART
* A source's current flows into its positive node, so the supplies deliver minus
* theirs, and vforce's is the current out of ATEST, read as 0 where none flows
* out rather than as the leakage that flows in. The path gate's drive is the
* greater of the PMOS's, from the higher of c4 and the pad to its gate, and the
* NMOS's, from its gate to the lower of the two.
foreach part a b
  let pad = v(xdut_{$part}.atest_pad)
  let c4 = v(xdut_{$part}.c4)
  let high = c4 + (pad - c4) * (pad gt c4)
  let low = c4 + (pad - c4) * (pad lt c4)
  let pmos = high - v(xdut_{$part}.pon_b)
  let nmos = v(xdut_{$part}.pon) - low
  let drive = pmos + (nmos - pmos) * (nmos gt pmos)
  let atest_max_ua_$part = 1e6 * vecmax(i(vforce_$part))
  if atest_max_ua_$part lt 0
    let atest_max_ua_$part = 0
  end
  let atest_in_max_ua_$part = -1e6 * vecmin(i(vforce_$part))
  let idda_max_ma_$part = -1e3 * vecmin(i(vvdda_$part))
  let iddd_max_ua_$part = -1e6 * vecmin(i(vvddd_$part))
  let path_vgs_max_v_$part = vecmax(drive)
end

echo "vdda_first_atest_max_ua = $&atest_max_ua_a"
echo "vdda_first_atest_in_max_ua = $&atest_in_max_ua_a"
echo "vdda_first_idda_max_ma = $&idda_max_ma_a"
echo "vdda_first_iddd_max_ua = $&iddd_max_ua_a"
echo "vdda_first_path_vgs_max_v = $&path_vgs_max_v_a"
echo "vddd_first_atest_max_ua = $&atest_max_ua_b"
echo "vddd_first_atest_in_max_ua = $&atest_in_max_ua_b"
echo "vddd_first_idda_max_ma = $&idda_max_ma_b"
echo "vddd_first_iddd_max_ua = $&iddd_max_ua_b"
echo "vddd_first_path_vgs_max_v = $&path_vgs_max_v_b"

* WORST ORDER
foreach figure atest_max_ua atest_in_max_ua idda_max_ma iddd_max_ua path_vgs_max_v
  let $figure = {$figure}_a + ({$figure}_b - {$figure}_a) * ({$figure}_b gt {$figure}_a)
end
echo "atest_max_ua = $&atest_max_ua"
echo "atest_in_max_ua = $&atest_in_max_ua"
echo "idda_max_ma = $&idda_max_ma"
echo "iddd_max_ua = $&iddd_max_ua"
echo "path_vgs_max_v = $&path_vgs_max_v"
.endc
.end
