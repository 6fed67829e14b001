* lna_sp: whole circuit at its trimmed code, S-parameters and noise at the pads
.include circuits/ganmatch.sp
* a 1 Tohm shunt on every node keeps the long rppd chains from a singular matrix
.option rshunt=1e12

* SUPPLIES
vvdda vdda 0 dc {vdd}
vvddd vddd 0 dc {vddd}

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
* Port sources are noiseless, and so is their 50 ohm.
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout atest vdda vddd 0 0 trim0 trim1 trim2 trim3 trim4 path_en dump_n ganmatch

* RFEED UNIT
* One rppd unit of the Rfeed group, which is one unit in all, at the same corner.
* Q1's base current is the drop across Rfeed over this resistance. It stands
* after the part, so that a mismatch sample draws the part as the other benches do.
iunit 0 unit dc 5u
xunit unit 0 0 rppd w=0.5u l=9.42u b=0

.include benches/search.inc

.control
* OPERATING POINT
* Q1's emitter current is Ls's, less the base current through Rfeed. Its target
* is the search's at 27 C, proportional to absolute temperature.
op
let ic_target_ma = 1000 * $target * ($corner_temp + 273.15) / 300.15
echo "ic_target_ma = $&ic_target_ma"
let r_feed = v(unit) / 5u
let ic_ma = 1000 * (i(l.xdut.xls.l1) - (v(xdut.xcore.vb) - v(xdut.b1)) / r_feed)
let vce_q1_v = v(xdut.xcore.casc) - v(xdut.e1)
let vce_q2_v = v(xdut.c2) - v(xdut.xcore.casc)
echo "ic_ma = $&ic_ma"
echo "vce_q1_v = $&vce_q1_v"
echo "vce_q2_v = $&vce_q2_v"

* NOISE ESTIMATE
* The port source is noiseless, so all of the input-referred noise is the
* amplifier's: F = 1 + inoise^2 / (4 k 290 K 50 ohm).
noise v(rfout) vp1 lin 1 2.45e9 2.45e9
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * boltz * 290 * 50))
echo "nf_db = $&nf_db"

* BAND
* sp refers NF, NFmin and Rn to the circuit temperature; they are taken to 290 K.
sp lin 11 2.4e9 2.5e9 1
let t_kelvin = $corner_temp + 273.15
let s21_min_db = vecmin(db(S_2_1))
let s11_max_db = vecmax(db(S_1_1))
let nf_sp_db = 10 * log10(1 + (10^(NF[5] / 10) - 1) * t_kelvin / 290)
let nfmin_db = 10 * log10(1 + (10^(NFmin[5] / 10) - 1) * t_kelvin / 290)
let nf_excess_db = nf_sp_db - nfmin_db
let rn_ohm = Rn[5] * t_kelvin / 290
let gamma_opt = SOpt[5]
let gamma_opt_re = real(gamma_opt)
let gamma_opt_im = imag(gamma_opt)
let gamma_opt_mag = mag(gamma_opt)
let gamma_opt_deg = 180 / pi * ph(gamma_opt)
echo "s21_min_db = $&s21_min_db"
echo "s11_max_db = $&s11_max_db"
echo "nf_sp_db = $&nf_sp_db"
echo "nfmin_db = $&nfmin_db"
echo "nf_excess_db = $&nf_excess_db"
echo "rn_ohm = $&rn_ohm"
echo "gamma_opt_re = $&gamma_opt_re"
echo "gamma_opt_im = $&gamma_opt_im"
echo "gamma_opt_mag = $&gamma_opt_mag"
echo "gamma_opt_deg = $&gamma_opt_deg"

* STABILITY
* Edwards-Sinsky mu at 10 MHz steps. The locked row reads 0.1 to 10 GHz.
sp lin 1991 0.1e9 20e9
let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
let s11_conj = real(S_1_1) - j(imag(S_1_1))
let mu = (1 - mag(S_1_1)^2) / (mag(S_2_2 - s11_conj * delta) + mag(S_1_2 * S_2_1))
wrdata s_parameters.txt S_1_1 S_1_2 S_2_1 S_2_2
let mu_min = vecmin(mu[0, 990])
let mu_wide_min = vecmin(mu)
echo "mu_min = $&mu_min"
echo "mu_wide_min = $&mu_wide_min"

* Where abs(S21) is at most 1, mu can sit just above 1 only because the output
* coil is nearly lossless; where the amplifier has gain it must stand clear.
let gain = mag(S_2_1) gt 1
if vecmax(gain) eq 0
  echo "error: abs(S21) exceeds 1 nowhere from 0.1 to 20 GHz"
end
let mu_gain_band_min = vecmin(mu + 1e6 * (1 - gain))
let gain_band_low_ghz = vecmin(frequency + 1e12 * (1 - gain)) / 1e9
let gain_band_high_ghz = vecmax(frequency * gain) / 1e9
echo "mu_gain_band_min = $&mu_gain_band_min"
echo "gain_band_low_ghz = $&gain_band_low_ghz"
echo "gain_band_high_ghz = $&gain_band_high_ghz"

* INPUT WITH A LOSSLESS SHUNT COIL
* The coil model's loss is its 2.45 GHz value, more than a real coil has below
* 1 GHz, so the input reflection is bounded again with the shunt coil lossless.
alter @r.xdut.xlsh.r1[resistance] = 1e-3
sp lin 991 0.1e9 10e9
let gamma_in_max = vecmax(mag(S_1_1))
echo "gamma_in_max = $&gamma_in_max"
.endc
.end
