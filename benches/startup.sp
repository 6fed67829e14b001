* startup: reference current after a VDDA ramp, against its held conducting state
.include circuits/ganmatch.sp
* a 1 Tohm shunt on every node keeps the long rppd chains from a singular matrix
* With the default tolerances a core HBT stopped the 10 us ramp on a too-small
* step at slow_hot, hence reltol 1e-4 and more iterations a step.
.option rshunt=1e12 method=gear reltol=1e-4 itl4=100

* RAMP ORIGIN
* VDDA passes 1.71 V at t0, or ends its ramp below it
.param t0 = {ramp * min(1.71, vdd) / vdd}
.csparam t0 = {t0}

* STEPS
* At most a hundredth of the ramp and 1 us. With 10 us the 1 ms ramp stopped on
* a too-small step under the start-up fault at fast_hot, where the reference
* starts late from leakage.
.csparam step_max = {min(ramp / 100, 1u)}

* SUPPLIES
* The first run holds VDDA at vdd, the second ramps it from 0 V.
.param vdda_start = {vdd}
vvdda vdda 0 pwl(0 {vdda_start} {ramp} {vdd})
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

* PINS
rsource rfin 0 50
rload rfout 0 50
ratest atest 0 1e9

* STEP MARKER
* Drives nothing. Its corners are breakpoints every 100 ns after t0, which hold
* the step where the settling is measured. A ramp of 10 us or less steps that
* finely throughout, so its marker starts after the run. The pulse has a flat
* top, because ngspice sets no breakpoints on a pulse of zero width.
vmark mark 0 pulse(0 1 {ramp > 10u ? t0 : 1} 100n 100n 100n 400n)
rmark mark 0 1k

* RE UNIT
* One unit of Qref's 25-unit emitter chain, at about the chain's current
ire 0 re_unit dc 200u
xre re_unit 0 0 rppd w=4u l=0.66u b=0

xdut rfin rfout atest vdda vddd 0 0 trim0 trim1 trim2 trim3 trim4 path_en dump_n ganmatch

* HELD STATE
* The pair base starts the held run at a conducting VBE, so a start-up circuit
* that never fires cannot pass. The ramped run starts it at 0 V.
.param nb_start = 0.7
.ic v(xdut.xref.nb) = {nb_start}

.control
save v(xdut.xcore.qref_emitter) v(re_unit)

* CONDUCTING STATE
* VDDA at vdd for 10 us after the pair base is released
tran 10n 10u 0 200n
let r_chain = 25 * v(re_unit)[0] / 200u
let iref = v(xdut.xcore.qref_emitter) / r_chain
let iref_on = iref[length(iref) - 1]
set r_chain = $&r_chain
set iref_on = $&iref_on

* A held state far from Qref's design current, Q1's target over 25 and PTAT,
* means the pair was not forced on, and a reference that never starts would then
* read as settled against its own leakage, so the run gives no figure.
let iref_design = 5.030759e-3 / 25 * ($temp + 273.15) / 300.15
set iref_design = $&iref_design
let held_ratio = iref_on / iref_design
if (held_ratio lt 0.6) or (held_ratio gt 1.5)
  echo "error: the held state carries $&iref_on A against a design current of $&iref_design A"
end

* RAMP
alterparam vdda_start = 0
alterparam nb_start = 0
reset
let t_stop = t0 + 5u
tran 1n $&t_stop 0 $&step_max
let iref = v(xdut.xcore.qref_emitter) / $r_chain
wrdata startup.txt iref

* SETTLING
* Time after t0 of the last entry into 1% of the conducting current, between the
* last step outside the band and the next; 5 us when the run ends outside it.
let on = $iref_on
let outside = abs(iref - on) gt 0.01 * on
let last = vecmax(outside * vector(length(iref)))
let final = length(iref) - 1
if outside[final] gt 0
  let settle = 5u
else
  if vecmax(outside) gt 0
    let edge = on * (0.99 + 0.02 * (iref[last] gt on))
    let crossing = time[last] + (edge - iref[last]) * (time[last + 1] - time[last]) / (iref[last + 1] - iref[last])
    let settle = crossing - t0
    if settle lt 0
      let settle = 0
    end
  else
    let settle = 0
  end
end

let t0_us = 1e6 * t0
let iref_on_ua = 1e6 * on
let iref_design_ua = 1e6 * $iref_design
let iref_end_ua = 1e6 * iref[final]
let settle_us = 1e6 * settle
echo "t0_us = $&t0_us"
echo "iref_on_ua = $&iref_on_ua"
echo "iref_design_ua = $&iref_design_ua"
echo "iref_end_ua = $&iref_end_ua"
echo "settle_us = $&settle_us"
.endc
.end
