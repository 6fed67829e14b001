* testmode: tester code through the register, replica current at ATEST against Q1
.include circuits/ganmatch.sp
* a 1 Tohm shunt on every node keeps the long rppd chains from a singular matrix
* Gear integration: the trapezoid rule stopped with a too-small step in the
* reference's pair at slow_hot when the mux switched.
.option rshunt=1e12 method=gear

* PHASES
* The Icarus runtime behind d_cosim runs once in an ngspice process, in the first
* analysis that holds the register, and is dead in every later one. So the code
* search runs on static pins (serial = 0), and the register comes in for the
* transient (serial = 1, with alterparam and reset) with the code found.
.param serial = 0
.param code = 16

* TIMING
* The first frame loads the code in mode 00, the second enters mode 01 with the
* same code. ATEST is at 1.4 V until low_end and at 1.6 V until high_end, each
* read as the mean of its last 200 ns. Then the tester pulls ATEST to 0.9 V,
* where Q4 saturates, and opens its relay, so that Vcas and the cascodes are
* watched through both disturbances until stop.
.param ramp = 1u
.param vdda_up = {ramp * min(1.71, vdd) / vdd}
.param period = 100n
.param frame = 2.5u
.param entry = {frame + 1.8u}
.param entered = {entry + 12 * period}
.param low_end = {entered + 1.5u}
.param high_end = {low_end + 0.7u}
.param under_end = {high_end + 1u}
.param stop = {under_end + 2u}
.csparam vdda_up = {vdda_up}
.csparam entry = {entry}
.csparam entered = {entered}
.csparam low_end = {low_end}
.csparam high_end = {high_end}
.csparam stop = {stop}

* SUPPLIES
* Held at the corner for the search, ramped from 0 V in the transient
vvdda vdda 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vvddd vddd 0 dc {vddd} pwl(0 0 {ramp} {vddd})

.if (serial == 0)

* REGISTER OUTPUTS, HELD STATIC
vcode code 0 dc {code}
rcode code 0 1k
btrim0 trim0 0 v = {vddd}*(floor(floor(v(code)+0.5)/1) - 2*floor(floor(v(code)+0.5)/2))
btrim1 trim1 0 v = {vddd}*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
btrim2 trim2 0 v = {vddd}*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
btrim3 trim3 0 v = {vddd}*(floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
btrim4 trim4 0 v = {vddd}*(floor(floor(v(code)+0.5)/16) - 2*floor(floor(v(code)+0.5)/32))
vpath path_en 0 dc 0
vdump dump_n 0 dc 0

.else

* FRAME BITS
* code MSB first, after mode 00 in the first frame and mode 01 in the second
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}

* TESTER PINS, 50 ohm drivers
* RSTN rises once VDDD is up and then pulses low, because the register resets on
* the falling edge. SDI and LOAD move a quarter period after SCLK falls. The
* four SCLK cycles after LOAD in the second frame clock the mode change's dead
* time, and the first frame, which keeps mode 00, goes without them. The two
* SCLK sources are in series, one burst each.
vdrive_rstn rstn_drive 0 pwl(0 0 1.1u 0 1.101u {vddd} 1.2u {vddd} 1.201u 0 2u 0 2.001u {vddd})
vdrive_sclk sclk_drive sclk_entry pulse(0 {vddd} {frame + period / 2} 1n 1n {period / 2 - 1n} {period} 8)
vdrive_sclk_entry sclk_entry 0 pulse(0 {vddd} {entry + period / 2} 1n 1n {period / 2 - 1n} {period} 12)
vdrive_sdi sdi_drive 0 pwl(0 0
+ {frame + 2.25 * period} 0 {frame + 2.25 * period + 1n} {vddd * bit4}
+ {frame + 3.25 * period} {vddd * bit4} {frame + 3.25 * period + 1n} {vddd * bit3}
+ {frame + 4.25 * period} {vddd * bit3} {frame + 4.25 * period + 1n} {vddd * bit2}
+ {frame + 5.25 * period} {vddd * bit2} {frame + 5.25 * period + 1n} {vddd * bit1}
+ {frame + 6.25 * period} {vddd * bit1} {frame + 6.25 * period + 1n} {vddd * bit0}
+ {frame + 7.25 * period} {vddd * bit0} {frame + 7.25 * period + 1n} 0
+ {entry + 1.25 * period} 0 {entry + 1.25 * period + 1n} {vddd}
+ {entry + 2.25 * period} {vddd} {entry + 2.25 * period + 1n} {vddd * bit4}
+ {entry + 3.25 * period} {vddd * bit4} {entry + 3.25 * period + 1n} {vddd * bit3}
+ {entry + 4.25 * period} {vddd * bit3} {entry + 4.25 * period + 1n} {vddd * bit2}
+ {entry + 5.25 * period} {vddd * bit2} {entry + 5.25 * period + 1n} {vddd * bit1}
+ {entry + 6.25 * period} {vddd * bit1} {entry + 6.25 * period + 1n} {vddd * bit0}
+ {entry + 7.25 * period} {vddd * bit0} {entry + 7.25 * period + 1n} 0)
vdrive_load load_drive 0 pulse(0 {vddd} {frame + 7.25 * period} 1n 1n {period - 1n} {entry - frame} 2)
rdrive_rstn rstn_drive rstn 50
rdrive_sclk sclk_drive sclk 50
rdrive_sdi sdi_drive sdi 50
rdrive_load load_drive load 50
cpin_rstn rstn 0 50f
cpin_sclk sclk 0 50f
cpin_sdi sdi 0 50f
cpin_load load 0 50f

* CONTROL REGISTER
* One threshold: a bridge with a dead band passes X, and 0 to X to 1 is two
* rising edges to the simulator. The outputs have a kit flip-flop's 80 ps edges.
.model ctrl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"])
.model logic_in adc_bridge(in_low={vddd / 2} in_high={vddd / 2})
.model logic_out dac_bridge(out_low=0 out_high={vddd} t_rise=80p t_fall=80p)
abridge [sclk sdi load rstn] [d_sclk d_sdi d_load d_rstn] logic_in
actrl [d_rstn d_load d_sdi d_sclk] [d_sdo d_dump d_path d_t4 d_t3 d_t2 d_t1 d_t0] ctrl
aout [d_sdo d_dump d_path d_t4 d_t3 d_t2 d_t1 d_t0] [sdo dump_n path_en trim4 trim3 trim2 trim1 trim0] logic_out
csdo sdo 0 50f

.endif

* TESTER ON ATEST
* The relay is closed for the search. In the transient it opens at power-up and
* closes over 1 us once VDDA is up, with the force at 0 V, which then rises to
* 1.4 V before the frame. After the 0.9 V step it opens again over 0.5 us. The relay is a conductance swept in decades from 1 pS
* to 10 S. Cboard is the load board's trace and socket, without which the pin
* leaves Q4's collector with no capacitance.
vforce force 0 dc 1.5 pwl(0 0 2.2u 0 2.3u 1.4 {low_end} 1.4 {low_end + 10n} 1.6 {high_end} 1.6 {high_end + 10n} 0.9)
rforce force pin 100
vconnect connect 0 dc 1 pwl(0 0 1.2u 0 2.2u 1 {under_end} 1 {under_end + 0.5u} 0)
bconnect pin atest i = v(pin, atest) * pow(10, 13 * v(connect) - 12)
cboard atest 0 5p

* RF PORTS, TERMINATED
rsrc rfin 0 50
rload rfout 0 50

xdut rfin rfout atest vdda vddd 0 0 trim0 trim1 trim2 trim3 trim4 path_en dump_n ganmatch

* RFEED UNIT
* One rppd unit of the Rfeed group, which is one unit in all, at the same corner.
* Q1's base current is the drop across Rfeed over this resistance. The unit
* follows xdut because its own mismatch draw would otherwise shift every draw of
* the part, and a sample would no longer be the same part as in the other benches.
iunit 0 unit dc 5u
xunit unit 0 0 rppd w=0.5u l=9.42u b=0

.include benches/search.inc

.control
* TRANSIENT THROUGH THE REGISTER
* XSPICE cuts trtol from 7 to 1 for the whole circuit once an A device is in.
* The default is kept, because the register's edges are breakpoints anyway.
* A 20 ns step cap: nothing moves faster between the tester's edges.
set xtrtol = 7
alterparam serial = 1
alterparam code = $best_code
reset
save i(vforce) v(unit) i(l.xdut.xls.l1) v(xdut.xcore.vb) v(xdut.b1) v(xdut.e1)
save v(xdut.vcas) v(xdut.c2) v(xdut.c4) v(xdut.xcore.casc) v(xdut.xcore.rep) v(xdut.xcore.re3)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(path_en) v(dump_n)
let tmax = 20n
tran 1n $&stop 0 $&tmax

* REGISTER READBACK
* at the end of the run; mode 01 is path_en and dump_n high
let last = length(time) - 1
let high = $corner_vddd / 2
let code_loaded = (v(trim0)[last] gt high) + 2 * (v(trim1)[last] gt high) + 4 * (v(trim2)[last] gt high)
let code_loaded = code_loaded + 8 * (v(trim3)[last] gt high) + 16 * (v(trim4)[last] gt high)
let path_en_on = (v(path_en)[last] gt high) * (v(dump_n)[last] gt high)
echo "code_loaded = $&code_loaded"
echo "path_en_on = $&path_en_on"

* PIN AND Q1
* Q1's collector current is Ls's, less the base current through Rfeed.
let r_feed = v(unit) / 5u
let ic_q1 = i(l.xdut.xls.l1) - (v(xdut.xcore.vb) - v(xdut.b1)) / r_feed
let pin = -i(vforce)
let abs_pin = abs(pin)
meas tran pin_unpowered max abs_pin from=0 to=$&vdda_up
let low_from = low_end - 200n
let high_from = high_end - 200n
meas tran pin_1v4 avg pin from=$&low_from to=$&low_end
meas tran ic_1v4 avg ic_q1 from=$&low_from to=$&low_end
meas tran pin_1v6 avg pin from=$&high_from to=$&high_end
meas tran ic_1v6 avg ic_q1 from=$&high_from to=$&high_end
let err_1v4_pct = 100 * (50 * pin_1v4 - ic_1v4) / ic_1v4
let err_1v6_pct = 100 * (50 * pin_1v6 - ic_1v6) / ic_1v6
let error_pct = abs(err_1v4_pct)
if abs(err_1v6_pct) gt error_pct
  let error_pct = abs(err_1v6_pct)
end

* CASCODES AND HEADROOM
* Vcas from the mode change to the open pin, against its mean over the 200 ns
* before the second frame. Q3 and Q4 are read while the tester holds the pin at
* 1.4 and 1.6 V.
let vce_q2 = v(xdut.c2) - v(xdut.xcore.casc)
let vce_q4 = v(xdut.c4) - v(xdut.xcore.rep)
let vce_q1 = v(xdut.xcore.casc) - v(xdut.e1)
let vce_q3 = v(xdut.xcore.rep) - v(xdut.xcore.re3)
let before_from = entry - 200n
let on_from = entered + 0.5u
meas tran vcas_before avg v(xdut.vcas) from=$&before_from to=$&entry
meas tran vcas_low min v(xdut.vcas) from=$&entry to=$&stop
meas tran vcas_high max v(xdut.vcas) from=$&entry to=$&stop
meas tran vce_q2_min min vce_q2 from=$&entry to=$&stop
meas tran vce_q1_min min vce_q1 from=$&entry to=$&stop
meas tran vce_q4_min_on min vce_q4 from=$&on_from to=$&high_end
meas tran vce_q3_min_on min vce_q3 from=$&on_from to=$&high_end
let vcas_shift_mv = 1000 * abs(vcas_low - vcas_before)
if abs(vcas_high - vcas_before) gt abs(vcas_low - vcas_before)
  let vcas_shift_mv = 1000 * abs(vcas_high - vcas_before)
end

* FIGURES
* A register that holds anything but mode 01 and the code found gives no figures.
if code_loaded ne $best_code
  echo "error: the register holds code $&code_loaded, not $best_code"
else
  if path_en_on eq 0
    echo "error: the register is not in mode 01"
  else
    let pin_unpowered_ua = 1e6 * pin_unpowered
    let pin_1v4_ua = 1e6 * pin_1v4
    let pin_1v6_ua = 1e6 * pin_1v6
    let ic_1v4_ma = 1000 * ic_1v4
    let ic_1v6_ma = 1000 * ic_1v6
    echo "pin_unpowered_ua = $&pin_unpowered_ua"
    echo "pin_1v4_ua = $&pin_1v4_ua"
    echo "ic_1v4_ma = $&ic_1v4_ma"
    echo "pin_1v6_ua = $&pin_1v6_ua"
    echo "ic_1v6_ma = $&ic_1v6_ma"
    echo "err_1v4_pct = $&err_1v4_pct"
    echo "err_1v6_pct = $&err_1v6_pct"
    echo "error_pct = $&error_pct"
    echo "vcas_shift_mv = $&vcas_shift_mv"
    echo "vce_q2_min_v = $&vce_q2_min"
    echo "vce_q4_min_on_v = $&vce_q4_min_on"
    echo "vce_q1_min_v = $&vce_q1_min"
    echo "vce_q3_min_on_v = $&vce_q3_min_on"
  end
end
.endc
.end
