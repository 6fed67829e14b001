* mount_stability: whole circuit on the reference mount at its trimmed code, mu to 20 GHz
.include circuits/ganmatch.sp
* a 1 Tohm shunt on every node keeps the long rppd chains from a singular matrix
.option rshunt=1e12

.param lbond=0.5n
.param kbond=0.3

* BOARD SUPPLIES
vvdda bvdda 0 dc {vdd}
vvddd bvddd 0 dc {vddd}

* REFERENCE MOUNT
* One bondwire a ground or supply pad, 50 mohm of wire each, 80 fF of pad to the
* substrate. Pad order along the edge: VSSRF VSSRF RFIN VSSRF VSSRF VDDD, the
* logic pins and ATEST, VDDA VDDA VSS RFOUT VSS VSS. Bonds side by side couple
* by kbond. The RF pads' own bonds belong to the board match.
lb_rf1 0 m_rf1 {lbond}
rb_rf1 m_rf1 dvssrf 0.05
lb_rf2 0 m_rf2 {lbond}
rb_rf2 m_rf2 dvssrf 0.05
lb_rf3 0 m_rf3 {lbond}
rb_rf3 m_rf3 dvssrf 0.05
lb_rf4 0 m_rf4 {lbond}
rb_rf4 m_rf4 dvssrf 0.05
lb_dd bvddd m_dd {lbond}
rb_dd m_dd dvddd 0.05
lb_da1 bvdda m_da1 {lbond}
rb_da1 m_da1 dvdda 0.05
lb_da2 bvdda m_da2 {lbond}
rb_da2 m_da2 dvdda 0.05
lb_ss1 0 m_ss1 {lbond}
rb_ss1 m_ss1 dvss 0.05
lb_ss2 0 m_ss2 {lbond}
rb_ss2 m_ss2 dvss 0.05
lb_ss3 0 m_ss3 {lbond}
rb_ss3 m_ss3 dvss 0.05
k_rf12 lb_rf1 lb_rf2 {kbond}
k_rf34 lb_rf3 lb_rf4 {kbond}
k_rf4dd lb_rf4 lb_dd {kbond}
k_da12 lb_da1 lb_da2 {kbond}
k_da2ss1 lb_da2 lb_ss1 {kbond}
k_ss23 lb_ss2 lb_ss3 {kbond}
cpad_rf1 dvssrf dvss 80f
cpad_rf2 dvssrf dvss 80f
cpad_rf3 dvssrf dvss 80f
cpad_rf4 dvssrf dvss 80f
cpad_dd dvddd dvss 80f
cpad_da1 dvdda dvss 80f
cpad_da2 dvdda dvss 80f
cpad_in rfin dvss 80f
cpad_out rfout dvss 80f

* REGISTER OUTPUTS, HELD STATIC
* The code is a voltage, so the search steps it with alter.
vcode code 0 dc 16
rcode code 0 1k
btrim0 trim0 0 v = {vddd}*(floor(floor(v(code)+0.5)/1) - 2*floor(floor(v(code)+0.5)/2))
btrim1 trim1 0 v = {vddd}*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
btrim2 trim2 0 v = {vddd}*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
btrim3 trim3 0 v = {vddd}*(floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
btrim4 trim4 0 v = {vddd}*(floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32))
vpath path_en 0 dc 0
vdump dump_n 0 dc 0

* TESTER ON ATEST
vforce force 0 dc 1.5
rforce force atest 100

* RF PORTS
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout atest dvdda dvddd dvss dvssrf trim0 trim1 trim2 trim3 trim4 path_en dump_n ganmatch

.include benches/search.inc

.control

* BOND CASES
* Edwards-Sinsky mu at 100 MHz steps with every bond at 0 and at 1 nH. Where
* abs(S21) is at most 1, mu can sit just above 1 only because the output coil is
* nearly lossless, so mu over the gain band is kept as well.
* each case names the bond in hundredths of a nH, and 0 nH is taken as 1 fH
set mu_worst = 1e9
set mu_gain_worst = 1e9
foreach case 000 100
  let bond = $case * 1e-11
  if bond lt 1e-15
    let bond = 1e-15
  end
  set bond = $&bond
  foreach wire lb_rf1 lb_rf2 lb_rf3 lb_rf4 lb_dd lb_da1 lb_da2 lb_ss1 lb_ss2 lb_ss3
    alter $wire = $bond
  end
  sp lin 200 0.1e9 20e9
  let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
  let s11_conj = real(S_1_1) - j(imag(S_1_1))
  let mu = real((1 - mag(S_1_1)^2) / (mag(S_2_2 - s11_conj * delta) + mag(S_1_2 * S_2_1)))
  let mu_min = vecmin(mu)
  let gain = mag(S_2_1) gt 1
  if vecmax(gain) eq 0
    echo "error: abs(S21) exceeds 1 nowhere from 0.1 to 20 GHz with the bonds at case $case"
  end
  let mu_gain_band_min = vecmin(mu + 1e6 * (1 - gain))
  let gain_band_low_ghz = vecmin(real(frequency) + 1e12 * (1 - gain)) / 1e9
  let gain_band_high_ghz = vecmax(real(frequency) * gain) / 1e9
  echo "mu_min_$case = $&mu_min"
  echo "mu_gain_band_min_$case = $&mu_gain_band_min"
  echo "gain_band_low_ghz_$case = $&gain_band_low_ghz"
  echo "gain_band_high_ghz_$case = $&gain_band_high_ghz"
  if mu_min lt $mu_worst
    set mu_worst = $&mu_min
  end
  if mu_gain_band_min lt $mu_gain_worst
    set mu_gain_worst = $&mu_gain_band_min
  end
end
echo "mu_min = $mu_worst"
echo "mu_gain_band_min = $mu_gain_worst"
.endc
.end
