* mount_stability: whole circuit on the reference mount and on one short of pads at its trimmed code, mu to 20 GHz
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
vp1 board_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 board_out 0 dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout atest dvdda dvddd dvss dvssrf trim0 trim1 trim2 trim3 trim4 path_en dump_n ganmatch

.include benches/search.inc

.control

* BOND CASES
* Edwards-Sinsky mu at 100 MHz steps. The reference mount has every bond at 0
* and at 1 nH, 0 nH taken as 1 fH. The mount short of pads has one bond a
* ground or supply port, at 0.25, 0.5 and 1 nH, and the bonds left couple to
* their new neighbours. Each runs with the bank's path at its estimate and at
* twice it. Where abs(S21) is at most 1, mu can sit just above 1 only because
* the output coil is nearly lossless, so mu over the gain band is kept as well.
let bank_estimate = @l.xdut.lbank[inductance]
set bank_estimate = $&bank_estimate
set mu_worst = 1e9
set mu_gain_worst = 1e9
set mu_short_worst = 1e9
set mu_short_gain_worst = 1e9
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
    set bonds = ( 25 50 100 )
  else
    set mount_name = reference
    set bonds = ( 0 100 )
  end
  foreach scale 1 2
    let bank = $scale * $bank_estimate
    alter l.xdut.lbank = $&bank
    foreach case $bonds
      let bond = $case * 1e-11
      if bond lt 1e-15
        let bond = 1e-15
      end
      set bond = $&bond
      foreach wire $bond_wires
        alter $wire = $bond
      end
      sp lin 200 0.1e9 20e9
      let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
      let s11_conj = real(S_1_1) - j(imag(S_1_1))
      let mu = real((1 - mag(S_1_1)^2) / (mag(S_2_2 - s11_conj * delta) + mag(S_1_2 * S_2_1)))
      let mu_min = vecmin(mu)
      let gain = mag(S_2_1) gt 1
      if vecmax(gain) eq 0
        echo "error: abs(S21) exceeds 1 nowhere from 0.1 to 20 GHz on the $mount_name mount, bonds at case $case"
      end
      let mu_gain_band_min = vecmin(mu + 1e6 * (1 - gain))
      let gain_band_low_ghz = vecmin(real(frequency) + 1e12 * (1 - gain)) / 1e9
      let gain_band_high_ghz = vecmax(real(frequency) * gain) / 1e9
      set tag = {$mount_name}_{$case}_bank{$scale}
      echo "mu_min_$tag = $&mu_min"
      echo "mu_gain_band_min_$tag = $&mu_gain_band_min"
      echo "gain_band_low_ghz_$tag = $&gain_band_low_ghz"
      echo "gain_band_high_ghz_$tag = $&gain_band_high_ghz"
      if $mount = 2
        if mu_min lt $mu_short_worst
          set mu_short_worst = $&mu_min
        end
        if mu_gain_band_min lt $mu_short_gain_worst
          set mu_short_gain_worst = $&mu_gain_band_min
        end
      else
        if mu_min lt $mu_worst
          set mu_worst = $&mu_min
        end
        if mu_gain_band_min lt $mu_gain_worst
          set mu_gain_worst = $&mu_gain_band_min
        end
      end
    end
  end
end
echo "mu_min = $mu_worst"
echo "mu_gain_band_min = $mu_gain_worst"
echo "mu_short_min = $mu_short_worst"
echo "mu_short_gain_band_min = $mu_short_gain_worst"
.endc
.end
