* mount: whole circuit on the reference mount at its trimmed code, band figures, pad impedance and kicks
.include circuits/ganmatch.sp
* a 1 Tohm shunt on every node keeps the long rppd chains from a singular matrix
.option rshunt=1e12

* BOARD SUPPLIES
vvdda bvdda 0 dc {vdd}
vvddd bvddd 0 dc {vddd}

.include benches/mount.inc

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
* Port sources are noiseless, and so is their 50 ohm. A port source keeps its z0
* in a transient, so each reaches the board through a link that the kicks open.
vp1 port_in 0 dc 0 ac 1 portnum 1 z0 50
rlink_in port_in board_in 1m noisy=0
vp2 port_out 0 dc 0 ac 0 portnum 2 z0 50
rlink_out port_out board_out 1m noisy=0

* PORT CASES FOR THE KICKS
* At the board's end of each RF bond, open at 1 Tohm until a kick shorts it or
* puts it on 1 nH
rin_short board_in 0 1e12
lin_coil board_in in_coil 1n
rin_coil in_coil 0 1e12
rout_short board_out 0 1e12
lout_coil board_out out_coil 1n
rout_coil out_coil 0 1e12

* KICK
* 50 fC into the die's VSSRF from the board, at 1 ns
ikick 0 dvssrf dc 0 pulse(0 1m 1n 10p 10p 40p 1)

xdut rfin rfout atest dvdda dvddd dvss dvssrf trim0 trim1 trim2 trim3 trim4 path_en dump_n ganmatch

.include benches/search.inc

.control

* BAND CASES
* The reference mount with every bond at 0.25 and at 0.75 nH, with the bank's
* path at its estimate and at twice it, then the mount short of pads (one bond a
* ground or supply port) at the same bonds, whose figures gate nothing. The noise
* figure is the .noise estimate at 2.45 GHz. sp refers NF and NFmin to the
* circuit temperature, so they are taken to 290 K and printed beside it.
let t_kelvin = $corner_temp + 273.15
set t_kelvin = $&t_kelvin
let bank_estimate = @l.xdut.lbank[inductance]
set bank_estimate = $&bank_estimate
set nf_worst = -1e9
set s21_worst = 1e9
set s11_worst = -1e9
set nf_sp_worst = -1e9
set short_nf_worst = -1e9
set short_s21_worst = 1e9
set short_s11_worst = -1e9
* mount 1 is the reference, mount 2 the one short of pads
foreach mount 1 2
  if $mount = 2
    set mount_name = short
    foreach wire $short_open
      alter $wire = 1e9
    end
    let coupling = kbond
    alter k_in_dd = $&coupling
    alter k_dd_da2 = $&coupling
    set scales = ( 1 )
  else
    set mount_name = reference
    set scales = ( 1 2 )
  end
  foreach scale $scales
    let bank = $scale * $bank_estimate
    alter l.xdut.lbank = $&bank
    * each case names the bond in hundredths of a nH
    foreach case 25 75
      let bond = $case * 1e-11
      set bond = $&bond
      foreach wire $bond_wires
        alter $wire = $bond
      end
      set tag = {$mount_name}_{$case}_bank{$scale}

      noise v(rfout) vp1 lin 1 2.45e9 2.45e9
      let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * boltz * 290 * 50))
      echo "nf_db_$tag = $&nf_db"
      set nf_case = $&nf_db

      sp lin 11 2.4e9 2.5e9 1
      let s21_min_db = vecmin(db(S_2_1))
      let s11_max_db = vecmax(db(S_1_1))
      let nf_sp_db = 10 * log10(1 + (10^(real(NF[5]) / 10) - 1) * $t_kelvin / 290)
      let nfmin_db = 10 * log10(1 + (10^(real(NFmin[5]) / 10) - 1) * $t_kelvin / 290)
      echo "nf_sp_db_$tag = $&nf_sp_db"
      echo "nfmin_db_$tag = $&nfmin_db"
      echo "s21_min_db_$tag = $&s21_min_db"
      echo "s11_max_db_$tag = $&s11_max_db"
      if $mount = 2
        if $nf_case gt $short_nf_worst
          set short_nf_worst = $nf_case
        end
        if s21_min_db lt $short_s21_worst
          set short_s21_worst = $&s21_min_db
        end
        if s11_max_db gt $short_s11_worst
          set short_s11_worst = $&s11_max_db
        end
      else
        if $nf_case gt $nf_worst
          set nf_worst = $nf_case
        end
        if nf_sp_db gt $nf_sp_worst
          set nf_sp_worst = $&nf_sp_db
        end
        if s21_min_db lt $s21_worst
          set s21_worst = $&s21_min_db
        end
        if s11_max_db gt $s11_worst
          set s11_worst = $&s11_max_db
        end
      end
    end
  end
end
echo "nf_db = $nf_worst"
echo "nf_sp_db = $nf_sp_worst"
echo "s21_min_db = $s21_worst"
echo "s11_max_db = $s11_worst"
echo "short_nf_db = $short_nf_worst"
echo "short_s21_min_db = $short_s21_worst"
echo "short_s11_max_db = $short_s11_worst"

* PAD IMPEDANCE
* Into the RFIN pad, on the reference mount with every bond at 0.5 nH and the
* bank's path at its estimate, for an integrator's own match
reset
alter @vcode[dc] = $best_code
ac lin 3 2.4e9 2.5e9
let zpad = v(rfin) / i(lb_in)
let zpad_re = real(zpad)
let zpad_im = imag(zpad)
let zpad_re_2g40 = zpad_re[0]
let zpad_im_2g40 = zpad_im[0]
let zpad_re_2g45 = zpad_re[1]
let zpad_im_2g45 = zpad_im[1]
let zpad_re_2g50 = zpad_re[2]
let zpad_im_2g50 = zpad_im[2]
echo "zpad_re_2g40 = $&zpad_re_2g40"
echo "zpad_im_2g40 = $&zpad_im_2g40"
echo "zpad_re_2g45 = $&zpad_re_2g45"
echo "zpad_im_2g45 = $&zpad_im_2g45"
echo "zpad_re_2g50 = $&zpad_re_2g50"
echo "zpad_im_2g50 = $&zpad_im_2g50"

* KICKS
* Bonds at their nominal 0.5 nH and the ports' links opened, each case from its
* own operating point, the ports on 1 nH also with the bank's path at twice its
* estimate. The ringing is half the peak-to-peak swing at 7 to 9 ns over that at
* 1.1 to 3.1 ns, for the tank voltage and for Q1's base.
* Each case starts with a reset, which rebuilds the circuit and drops every
* alter, so the trimmed code is set again. An analysis that follows a transient
* makes ngspice-45 retemper the models with CKTtime above 0, and its mutual
* inductors then write to freed memory, which crashed the second kick at some
* corners.
set kick_worst = -1e9
foreach case 1 2 3 4
  reset
  alter @vcode[dc] = $best_code
  alter rlink_in = 1e12
  alter rlink_out = 1e12
  if $case = 1
    set ports = open
  end
  if $case = 2
    set ports = shorted
    alter rin_short = 1e-3
    alter rout_short = 1e-3
  end
  if $case ge 3
    set ports = coil
    alter rin_coil = 1e-3
    alter rout_coil = 1e-3
  end
  if $case = 4
    set ports = coil_bank2
    let bank = 2 * $bank_estimate
    alter l.xdut.lbank = $&bank
  end
  save xdut.c2 dvdda xdut.b1 dvssrf @rlink_in[i] @rlink_out[i]
  tran 5p 9n 0 5p
  let tank = v(xdut.c2) - v(dvdda)
  let base = v(xdut.b1) - v(dvssrf)
  meas tran tank_pp_first pp tank from=1.1n to=3.1n
  meas tran tank_pp_last pp tank from=7n to=9n
  meas tran base_pp_first pp base from=1.1n to=3.1n
  meas tran base_pp_last pp base from=7n to=9n
  let tank_ratio = tank_pp_last / tank_pp_first
  let base_ratio = base_pp_last / base_pp_first
  let port_in_a = vecmax(abs(@rlink_in[i]))
  let port_out_a = vecmax(abs(@rlink_out[i]))
  echo "kick_tank_ratio_$ports = $&tank_ratio"
  echo "kick_base_ratio_$ports = $&base_ratio"
  echo "kick_port_in_a_$ports = $&port_in_a"
  echo "kick_port_out_a_$ports = $&port_out_a"
  if tank_ratio gt $kick_worst
    set kick_worst = $&tank_ratio
  end
  if base_ratio gt $kick_worst
    set kick_worst = $&base_ratio
  end
end
echo "kick_ratio = $kick_worst"
.endc
.end
