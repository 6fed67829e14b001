* ratings: VCE of every npn13G2 against VDDA and ATEST, pad diode conduction, supply currents
.include circuits/ganmatch.sp
* a 1 Tohm shunt on every node keeps the long rppd chains from a singular matrix
* Gear integration for the power-up ramp, as in the other benches that ramp the
* reference's supply.
.option rshunt=1e12 method=gear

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

* RF PORTS, TERMINATED
rsource rfin 0 50
rload rfout 0 50

xdut rfin rfout atest vdda vddd 0 0 trim0 trim1 trim2 trim3 trim4 path_en dump_n ganmatch

* PAD DIODES ON THEIR OWN
* Both rails at 0 V, so the pads sit at the forward voltage. A sense source in
* series with each pad reads its forward current as positive.
vdio dio_fwd 0 dc 0
edio dio_rev 0 0 dio_fwd 1
vsense_vdd dio_fwd dio_pad_vdd dc 0
vsense_vss dio_pad_vss dio_rev dc 0
xdio_vdd 0 dio_pad_vdd 0 diodevdd_2kv
xdio_vss 0 dio_pad_vss 0 diodevss_2kv

.include benches/search.inc

.control

* VCE SWEEPS
* VDDA in mode 00 and in mode 01, then the tester's force on ATEST in mode 01 at
* the corner's VDDA. The tester holds ATEST at 1.5 V through 100 ohm in both
* modes. Each sweep reads its own pin, so the ATEST figure is the pad's voltage
* and not the force behind the 100 ohm.
set bvceo = 1.4 ; npn13G2's minimum, SG13G2 Process Specification section 3.1
set width = 120
set figures = ( vdda_at_bvceo_mode00 vdda_at_bvceo_mode01 atest_at_bvceo )
set sources = ( vvdda vvdda vforce )
set starts = ( 1.5 1.5 0.8 )
set pins = ( vdda vdda atest )
set modes = ( 0 $corner_vddd $corner_vddd )
foreach sweep 1 2 3
  echo "sweep $sweep of 3: $sources[$sweep] from $starts[$sweep] to 2.8 V, mode pins at $modes[$sweep] V"
  alter @vpath[dc] = $modes[$sweep]
  alter @vdump[dc] = $modes[$sweep]
  dc $sources[$sweep] $starts[$sweep] 2.8 0.01

  * every npn13G2, collector to emitter
  * The reference's QA units are diode-connected, so theirs is their VBE.
  let pin = v($pins[$sweep])
  let vce_q1 = v(xdut.xcore.casc) - v(xdut.e1)
  let vce_q2 = v(xdut.c2) - v(xdut.xcore.casc)
  let vce_q3 = v(xdut.xcore.rep) - v(xdut.xcore.re3)
  let vce_q4 = v(xdut.c4) - v(xdut.xcore.rep)
  let vce_qref = v(xdut.xcore.vb) - v(xdut.xcore.qref_emitter)
  let vce_qa = v(xdut.xref.nb)
  let vce_qb = v(xdut.vbp) - v(xdut.xref.ne)

  * reference on at every step
  * An off reference would leave every cascode low and the sweep meaningless.
  if vecmin(vce_qa) lt 0.4
    echo "error: the reference is off somewhere in sweep $sweep ($figures[$sweep])"
  end

  * first device at BVCEO
  * For each device, the first step at or above BVCEO and the pin's voltage
  * interpolated between it and the step before. The earliest wins.
  let count = length(pin)
  let index = vector(count)
  let vce_max = vce_q1
  let first_pin = 1e9
  set first_device = none
  foreach device q1 q2 q3 q4 qref qa qb
    let vce = vce_{$device}
    let vce_max = vce_max + (vce - vce_max) * (vce gt vce_max)
    let above = vce ge $bvceo
    if vecmax(above) gt 0
      let step = vecmin(index + count * (1 - above))
      let crossing = pin[0]
      if step gt 0
        let low = step - 1
        let crossing = pin[low] + ($bvceo - vce[low]) * (pin[step] - pin[low]) / (vce[step] - vce[low])
      end
      if crossing lt first_pin
        let first_pin = crossing
        let first_step = step
        set first_device = $device
      end
    end
  end
  print pin vce_max vce_q4 vce_qb
  if first_pin gt 1e8
    echo "note: no npn13G2 reaches $bvceo V in sweep $sweep, up to $sources[$sweep] at 2.8 V"
  else
    if first_step eq 0
      echo "note: $first_device is at $bvceo V already at the start of sweep $sweep"
    end
    echo "$figures[$sweep] = $&first_pin"
    echo "first at BVCEO in sweep $sweep: $first_device"
  end
end
alter @vpath[dc] = 0
alter @vdump[dc] = 0

* PAD DIODES
* Forward voltage at 1 nA and 1 uA, interpolated on the log of the current
echo "pad diodes: forward sweep"
dc vdio 0.1 1 5m
let forward = v(dio_fwd)
let count = length(forward)
let index = vector(count)
set units = ( na ua )
set decades = ( -9 -6 )
foreach diode vss vdd
  let decade = log10(abs(i(vsense_{$diode})) + 1e-30)
  foreach level 1 2
    let above = decade ge $decades[$level]
    let step = vecmin(index + count * (1 - above))
    if vecmax(above) eq 0
      echo "error: diode$diode passes less than 1e$decades[$level] A up to 1 V"
    else
      if step eq 0
        echo "error: diode$diode passes 1e$decades[$level] A already at 0.1 V"
      else
        let low = step - 1
        let crossing = forward[low] + ($decades[$level] - decade[low]) * (forward[step] - forward[low]) / (decade[step] - decade[low])
        echo "dio_{$diode}_v_1$units[$level] = $&crossing"
      end
    end
  end
end

* OPERATING POINTS
* At the trimmed code and the corner's supplies, with the tester at 1.5 V. The
* pin current is into ATEST, the supplies' what they deliver.
set names = ( mode00 mode01 )
set modes = ( 0 $corner_vddd )
foreach mode 1 2
  echo "operating point in $names[$mode]"
  alter @vpath[dc] = $modes[$mode]
  alter @vdump[dc] = $modes[$mode]
  op
  let idda = -1e3 * i(vvdda)
  let iatest = -1e6 * i(vforce)
  let iddd = -1e9 * i(vvddd)
  echo "idda_$names[$mode]_ma = $&idda"
  echo "iatest_$names[$mode]_ua = $&iatest"
  echo "iddd_$names[$mode]_na = $&iddd"
end

* LOGIC SUPPLY OFF
* VDDA up and VDDD down, with every register output at 0 V as an unpowered
* register leaves it. With VDDD off each shifter's latch holds either state, so
* the op shows one state the part can sit in, and the power-up ramp below shows
* the one it comes up in.
echo "operating point with VDDD off"
alter @vvddd[dc] = 0
alter @vcode[dc] = 0
op
let high = v(vdda) / 2
let path_on = (v(xdut.pon) gt high) * (v(xdut.pon_b) lt high)
let dump_on = (v(xdut.don) gt high) * (v(xdut.don_b) lt high)
let code = (v(xdut.t0) gt high) + 2 * (v(xdut.t1) gt high) + 4 * (v(xdut.t2) gt high)
let code = code + 8 * (v(xdut.t3) gt high) + 16 * (v(xdut.t4) gt high)
let idda = -1e3 * i(vvdda)
let iatest = -1e6 * i(vforce)
echo "vddd_off_op_path_on = $&path_on"
echo "vddd_off_op_dump_on = $&dump_on"
echo "vddd_off_op_code = $&code"
echo "idda_vddd_off_op_ma = $&idda"
echo "iatest_vddd_off_op_ua = $&iatest"

* POWER-UP WITH VDDD OFF
* VDDA ramps from 0 V in 10 us with VDDD held at 0 V. The tester forces ATEST
* only once VDDA is up, from 12 us, and everything is read at the end, 20 us.
* The ramps are added here, so that no dc analysis sees a waveform.
echo "power-up with VDDD off"
alter @vvdda[dc] = 0
alter @vvdda[pwl] = [ 0 0 10u $corner_vdd ]
alter @vforce[dc] = 0
alter @vforce[pwl] = [ 0 0 12u 0 13u 1.5 ]
* With the default reltol the reference's pair stopped on a too-small step
* halfway up the ramp at slow_hot.
option noinit reltol=1e-4 itl4=100
save v(vdda) i(vvdda) i(vforce) v(xdut.pon) v(xdut.pon_b) v(xdut.don) v(xdut.don_b)
save v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4)
tran 10n 20u 0 100n
let last = length(time) - 1
if time[last] lt 19.9u
  echo "error: the power-up ramp stopped before 20 us"
end
let high = v(vdda)[last] / 2
let path_on = (v(xdut.pon)[last] gt high) * (v(xdut.pon_b)[last] lt high)
let dump_on = (v(xdut.don)[last] gt high) * (v(xdut.don_b)[last] lt high)
let code = (v(xdut.t0)[last] gt high) + 2 * (v(xdut.t1)[last] gt high) + 4 * (v(xdut.t2)[last] gt high)
let code = code + 8 * (v(xdut.t3)[last] gt high) + 16 * (v(xdut.t4)[last] gt high)
let idda = -1e3 * i(vvdda)[last]
let iatest = -1e6 * i(vforce)[last]
echo "vddd_off_path_on = $&path_on"
echo "vddd_off_dump_on = $&dump_on"
echo "vddd_off_code = $&code"
echo "idda_vddd_off_ma = $&idda"
echo "iatest_vddd_off_ua = $&iatest"
.endc
.end
