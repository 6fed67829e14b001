* mount: the whole circuit on the reference mount, trim search, RF cases and kicks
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
vcode code 0 dc 16
rcode code 0 1k
btrim0 trim0 0 v = {vddd}*(floor(floor(v(code)+0.5)/1) - 2*floor(floor(v(code)+0.5)/2))
btrim1 trim1 0 v = {vddd}*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
btrim2 trim2 0 v = {vddd}*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
btrim3 trim3 0 v = {vddd}*(floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
btrim4 trim4 0 v = {vddd}*(floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32))
vpath path_en 0 dc 0
vdump dump_n 0 dc 0

* CORNER READ-BACK
* The control section reads the corner's logic supply and temperature from these.
vlevel level 0 dc {vddd}
rlevel level 0 1meg
btemp tnode 0 v = temper
rtemp tnode 0 1meg

* TESTER ON ATEST
vforce force 0 dc 1.5
rforce force atest 100

* RF SOURCE AND LOAD
* Each port is 50 ohm for the RF cases. For the kicks the 50 ohm opens and the
* port is left open, shorted or on 1 nH.
vsrc src_in 0 dc 0 ac 1
rsrc src_in rfin 50
rin_short rfin 0 1e12
lin_coil rfin in_coil 1n
rin_coil in_coil 0 1e12
vload src_out 0 dc 0 ac 0
rload src_out rfout 50 noisy=0
rout_short rfout 0 1e12
lout_coil rfout out_coil 1n
rout_coil out_coil 0 1e12

* KICK
* 50 fC into the die's VSSRF from the board, at 1 ns
ikick 0 dvssrf dc 0 pulse(0 1m 1n 10p 10p 40p 1)

xdut rfin rfout atest dvdda dvddd dvss dvssrf trim0 trim1 trim2 trim3 trim4 path_en dump_n ganmatch

.control
set noaskquit

* CORNER
op
let corner_temp = v(tnode)
let corner_vdd = v(bvdda)
let corner_vddd = v(level)
set corner_temp = $&corner_temp
set corner_vdd = $&corner_vdd
set corner_vddd = $&corner_vddd
echo "corner at $corner_temp C, VDDA $corner_vdd V, VDDD $corner_vddd V"

* TRIM SEARCH
* As the tester trims: 27 C, VDDA 1.80 V, mode 01 with ATEST at 1.5 V. Five
* halvings find the highest code whose 50 times the pin current stays at or
* below the target, then the nearer of it and the next code is kept. The target
* is make size's current at 27 C for this circuit.
set target = 5.0431e-3
alter @vpath[dc] = $corner_vddd
alter @vdump[dc] = $corner_vddd
alter @vvdda[dc] = 1.8
option temp = 27
set code_low = 0
set code_high = 31
repeat 5
  let code_mid = floor(($code_low + $code_high + 1) / 2)
  set code_mid = $&code_mid
  alter @vcode[dc] = $code_mid
  op
  let pin = -50*i(vforce)
  if pin <= $target
    set code_low = $code_mid
  else
    let code_next = $code_mid - 1
    set code_high = $&code_next
  end
end
alter @vcode[dc] = $code_low
op
let miss = abs(-50*i(vforce) - $target)
set miss_low = $&miss
let code_up = $code_low + 1 - ($code_low >= 31)
set code_up = $&code_up
alter @vcode[dc] = $code_up
op
let miss = abs(-50*i(vforce) - $target)
let best = $code_low
if miss < $miss_low
  let best = $code_up
end
set best_code = $&best
echo "code = $best_code"

* RF CASES
* Every bond at 0.25 and 0.75 nH for NF, S21 and S11 over the band, then at 0
* and 1 nH for mu over 0.1 to 20 GHz. Each analysis makes its own operating
* point, which takes several seconds at the hot corners, so the band cases
* drive the input alone: S21 and S11 need no reverse sweep.
alter @vcode[dc] = $best_code
alter @vpath[dc] = 0
alter @vdump[dc] = 0
alter @vvdda[dc] = $corner_vdd
option temp = $corner_temp
foreach case 025 075
  if $case = 025
    set bond = 0.25n
  else
    set bond = 0.75n
  end
  foreach wire lb_rf1 lb_rf2 lb_rf3 lb_rf4 lb_dd lb_da1 lb_da2 lb_ss1 lb_ss2 lb_ss3
    alter $wire = $bond
  end
  ac lin 11 2.4e9 2.5e9
  wrdata forward_$case v(rfin) v(rfout)
  noise v(rfout) vsrc lin 1 2.45e9 2.45e9
  wrdata noise_$case inoise_spectrum
end
foreach case 000 100
  if $case = 000
    set bond = 1e-15
  else
    set bond = 1n
  end
  foreach wire lb_rf1 lb_rf2 lb_rf3 lb_rf4 lb_dd lb_da1 lb_da2 lb_ss1 lb_ss2 lb_ss3
    alter $wire = $bond
  end
  ac lin 200 0.1e9 20e9
  wrdata forward_$case v(rfin) v(rfout)
  alter @vsrc[acmag] = 0
  alter @vload[acmag] = 1
  ac lin 200 0.1e9 20e9
  wrdata reverse_$case v(rfin) v(rfout)
  alter @vsrc[acmag] = 1
  alter @vload[acmag] = 0
end

* KICKS
* At the nominal mount, with the 50 ohm ports opened. Each run starts from the
* operating point, and the tank voltage and the base are kept.
foreach wire lb_rf1 lb_rf2 lb_rf3 lb_rf4 lb_dd lb_da1 lb_da2 lb_ss1 lb_ss2 lb_ss3
  alter $wire = 0.5n
end
alter rsrc = 1e12
alter rload = 1e12
* port 1 open, 2 shorted, 3 on 1 nH
foreach port 1 2 3
  if $port = 2
    alter rin_short = 1e-3
    alter rout_short = 1e-3
  end
  if $port = 3
    alter rin_short = 1e12
    alter rout_short = 1e12
    alter rin_coil = 1e-3
    alter rout_coil = 1e-3
  end
  tran 5p 9n 0 5p
  let tank = v(xdut.c2) - v(dvdda)
  let base = v(xdut.b1) - v(dvssrf)
  wrdata kick_$port tank base
end
.endc
.end
