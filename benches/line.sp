* line: reference current at the reset code against VDDA, 1.71 to 1.89 V
.include circuits/ganmatch.sp
* a 1 Tohm shunt on every node keeps the long rppd chains from a singular matrix
.option rshunt=1e12

* SUPPLIES
vvdda vdda 0 dc {vdd}
vvddd vddd 0 dc {vddd}

* REGISTER AT RESET
* Code 16 with path_en and dump_n low
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc {vddd}
vpath path_en 0 dc 0
vdump dump_n 0 dc 0

* TESTER ON ATEST
vforce force 0 dc 1.5
rforce force atest 100

* RF PORTS, TERMINATED
rsource rfin 0 50
rload rfout 0 50

* RE UNIT
* One unit of Qref's 25-unit emitter chain, at about the chain's current
ire 0 re_unit dc 200u
xre re_unit 0 0 rppd w=4u l=0.66u b=0

xdut rfin rfout atest vdda vddd 0 0 trim0 trim1 trim2 trim3 trim4 path_en dump_n ganmatch

.control
save v(xdut.xcore.qref_emitter) v(re_unit)

* LOW SUPPLY
alter @vvdda[dc] = 1.71
op
let r_chain = 25 * v(re_unit) / 200u
let iref_low_ua = 1e6 * v(xdut.xcore.qref_emitter) / r_chain
set iref_low = $&iref_low_ua

* HIGH SUPPLY
alter @vvdda[dc] = 1.89
op
let r_chain = 25 * v(re_unit) / 200u
let iref_high_ua = 1e6 * v(xdut.xcore.qref_emitter) / r_chain

* SENSITIVITY
* change over the range, per volt, against the mean
let iref_low_ua = $iref_low
let line_pct_per_v = 100 * (iref_high_ua - iref_low_ua) / ((iref_high_ua + iref_low_ua) / 2) / (1.89 - 1.71)
echo "iref_low_ua = $&iref_low_ua"
echo "iref_high_ua = $&iref_high_ua"
echo "line_pct_per_v = $&line_pct_per_v"
.endc
.end
