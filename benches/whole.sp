* whole: power-up, reset and serial load of the trimmed code, then a -40 dBm tone
.include circuits/ganmatch.sp
* a 1 Tohm shunt on every node keeps the long rppd chains from a singular matrix
.option rshunt=1e12

* PHASES
* The Icarus runtime behind d_cosim runs once in an ngspice process, in the first
* analysis that holds the register, and is dead in every later one. So the code
* search runs on static pins (serial = 0), and the register comes in for the
* transient (serial = 1, with alterparam and reset) with the code found.
.param serial = 0
.param code = 16

* TIMING
* The tone starts 2.5 us after the load and is read over 24 whole cycles after a
* 10 ns lead, with the step held near step_tone from its start.
.param ramp = 1u
.param period = 100n
.param frame = 2.5u
.param loaded = {frame + 12 * period}
.param tone_start = {loaded + 2.5u}
.param window_start = {tone_start + 10n}
.param tone_end = {window_start + 24 / 2.45g}
.param step_tone = 10p
.csparam tone_start = {tone_start}
.csparam window_start = {window_start}
.csparam tone_end = {tone_end}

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
* mode 00, then the code MSB first
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}

* TESTER PINS, 50 ohm drivers
* RSTN rises once VDDD is up and then pulses low, because the register resets on
* the falling edge. SDI and LOAD move a quarter period after SCLK falls. The
* frame ends with the four SCLK cycles that clock a mode change's dead time.
vdrive_rstn rstn_drive 0 pwl(0 0 1.1u 0 1.101u {vddd} 1.2u {vddd} 1.201u 0 2u 0 2.001u {vddd})
vdrive_sclk sclk_drive 0 pulse(0 {vddd} {frame + period / 2} 1n 1n {period / 2 - 1n} {period} 12)
vdrive_sdi sdi_drive 0 pwl(0 0
+ {frame + 2.25 * period} 0 {frame + 2.25 * period + 1n} {vddd * bit4}
+ {frame + 3.25 * period} {vddd * bit4} {frame + 3.25 * period + 1n} {vddd * bit3}
+ {frame + 4.25 * period} {vddd * bit3} {frame + 4.25 * period + 1n} {vddd * bit2}
+ {frame + 5.25 * period} {vddd * bit2} {frame + 5.25 * period + 1n} {vddd * bit1}
+ {frame + 6.25 * period} {vddd * bit1} {frame + 6.25 * period + 1n} {vddd * bit0}
+ {frame + 7.25 * period} {vddd * bit0} {frame + 7.25 * period + 1n} 0)
vdrive_load load_drive 0 pulse(0 {vddd} {frame + 7.25 * period} 1n 1n {period - 1n} {2 * period} 1)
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
* Its relay is closed for the search, and in the transient it opens at power-up
* and closes after the supplies are up. The relay is a conductance swept in
* decades from 1 pS to 10 S.
vforce force 0 dc 1.5
rforce force pin 100
vconnect connect 0 dc 1 pwl(0 0 1.2u 0 1.4u 1)
bconnect pin atest i = v(pin, atest) * pow(10, 13 * v(connect) - 12)
cboard atest 0 5p

* RF SOURCE AND LOAD
* -40 dBm available, 6.32 mV peak EMF
.param emf = {2 * sqrt(2 * 50 * 1m * 10^(-40 / 10))}
.csparam emf = {emf}
vsrc src_in 0 dc 0 sin(0 {emf} 2.45g {tone_start})
rsrc src_in rfin 50
rload rfout 0 50

* STEP MARKER
* Drives nothing. Its corners are breakpoints every step_tone from the tone's
* start, which hold the step fine in the tone and nowhere else. Each breakpoint
* restarts the integration at first order, which reads the gain 0.035 dB low at
* 10 ps against a plain 5 ps step cap, and 0.07 dB low at 20 ps.
vmark mark 0 pulse(0 1 {tone_start} {step_tone} {step_tone} {step_tone} {3 * step_tone})
rmark mark 0 1k

xdut rfin rfout atest vdda vddd 0 0 trim0 trim1 trim2 trim3 trim4 path_en dump_n ganmatch

.include benches/search.inc

.control
* TRANSIENT THROUGH THE REGISTER
* XSPICE cuts trtol from 7 to 1 for the whole circuit once an A device is in.
* The default is kept, because the register's edges are breakpoints anyway.
set xtrtol = 7
alterparam serial = 1
alterparam code = $best_code
reset
save v(rfout) i(vvdda) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(path_en) v(dump_n)
let tmax = 5n
tran 10p $&tone_end 0 $&tmax

* REGISTER READBACK
* at the end of the run; mode 00 is path_en and dump_n low
let last = length(time) - 1
let high = $corner_vddd / 2
let code_loaded = (v(trim0)[last] gt high) + 2 * (v(trim1)[last] gt high) + 4 * (v(trim2)[last] gt high)
let code_loaded = code_loaded + 8 * (v(trim3)[last] gt high) + 16 * (v(trim4)[last] gt high)
let mode_wrong = (v(path_en)[last] gt high) + (v(dump_n)[last] gt high)
echo "code_loaded = $&code_loaded"

* SUPPLY CURRENT
* VDDA over the 500 ns before the tone
let idd_from = tone_start - 500n
meas tran idd_avg avg i(vvdda) from=$&idd_from to=$&tone_start
let idd_ma = -1000 * idd_avg

* GAIN
* Amplitude of the 2.45 GHz component at rfout over whole cycles of the window,
* against the EMF/2 that a matched load would see
let wt = 2 * pi * 2.45e9 * time
let out_cos = v(rfout) * cos(wt)
let out_sin = v(rfout) * sin(wt)
meas tran out_re integ out_cos from=$&window_start to=$&tone_end
meas tran out_im integ out_sin from=$&window_start to=$&tone_end
let amplitude = 2 * sqrt(out_re^2 + out_im^2) / (tone_end - window_start)
let gain_db = 20 * log10(amplitude / (emf / 2))

* A register that holds anything but mode 00 and the code found gives no figures.
if code_loaded ne $best_code
  echo "error: the register holds code $&code_loaded, not $best_code"
else
  if mode_wrong gt 0
    echo "error: the register is not in mode 00"
  else
    echo "idd_ma = $&idd_ma"
    echo "gain_db = $&gain_db"
  end
end
.endc
.end
