* large_signal: one 2.45 GHz tone of {power} dBm available on the reference mount, its gain and peaks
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

* RF SOURCE AND LOAD
* The tone's available power in dBm is the run's parameter power (make
* large_signal gives each run one, through signoff sim --at), held by vpower so
* that the control section reads it. The tone is off until the control section
* sets its EMF.
vpower power_dbm 0 dc {power}
rpower power_dbm 0 1k
vtone source 0 dc 0 sin(0 0 2.45e9)
rsource source board_in 50
rload board_out 0 50

xdut rfin rfout atest dvdda dvddd dvss dvssrf trim0 trim1 trim2 trim3 trim4 path_en dump_n ganmatch

* ESD DIODES ON THEIR OWN
* A copy of RFIN's pair off the part, with both rails at 0 V, for the current
* that each diode passes at a given junction voltage
vdio dio_fwd 0 dc 0
edio dio_rev 0 0 dio_fwd 1
xdio_vdd 0 dio_fwd 0 diodevdd_2kv
xdio_vss 0 dio_rev 0 diodevss_2kv

.include benches/search.inc

.control

* ESD CONDUCTION
* Junction voltage of each of RFIN's diodes at each decade of forward current
* from 1 pA to 10 mA, from a copy of the diode off the part. The current is the
* diode's own, because the 1 Tohm shunts would add to a source's current below
* 1 nA. The run prints esd_vdd_v_emN and esd_vss_v_emN, the junction voltage at
* 1e-N A, and ganmatch/large_signal.py reads the current at a junction peak from
* them, because RFIN's diodes' own current in the transient holds the charging
* current of their capacitance.
set esd_names = ( vdd vss )
set esd_fixtures = ( d.xdio_vdd.diodevdd_2kv d.xdio_vss.diodevss_2kv )
set decades = ( -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 )
save @{$esd_fixtures[1]}[vd] @{$esd_fixtures[1]}[id] @{$esd_fixtures[2]}[vd] @{$esd_fixtures[2]}[id]
dc vdio 0 1.5 2m
foreach side 1 2
  set fixture = $esd_fixtures[$side]
  set side_name = $esd_names[$side]
  let junction = @{$fixture}[vd]
  let decade = log10(abs(@{$fixture}[id]) + 1e-30)
  let count = length(junction)
  let index = vector(count)
  foreach level $decades
    let above = decade ge $level
    if vecmax(above) eq 0
      echo "error: diode$side_name passes less than 1e$level A at 1.5 V"
    end
    let step = vecmin(index + count * (1 - above))
    if step eq 0
      echo "error: diode$side_name passes 1e$level A already at 0 V"
    end
    let low = step - 1
    let crossing = junction[low] + ($level - decade[low]) * (junction[step] - junction[low]) / (decade[step] - decade[low])
    let decade_number = 0 - ($level)
    set decade_number = $&decade_number
    echo "esd_{$side_name}_v_em$decade_number = $&crossing"
  end
end

* ONE TONE
* The tone at 2.45 GHz from the run's power. The transient runs from the
* operating point at the trimmed code, which the search leaves. The fft covers
* exactly 12 periods after the 20 ns lead in 512 samples, and the peaks are read
* over the same window. The step limit is 1/33 of a period, as in iip3.sp.
* Rectification at Q1's base shifts its bias for tens of ns. After the lead at
* +6 dBm on tt, the fundamental was within 0.2% and Q1's reverse VBE peak within
* 1.1% of their values 25 ns later.
let power = @vpower[dc]
set power = $&power
let emf = sqrt(0.4 * 10^($power / 10))
set emf = $&emf
echo "one tone at $power dBm, EMF $emf V"
alter @vtone[sin] = [ 0 $emf 2.45e9 ]
let window = 12 / 2.45e9
let sample = window / 512
let step_limit = window / 400
let lead = 20n
let t_stop = lead + window - sample
set t_stop = $&t_stop

* heavy drive
* Once Q1 is cut off over part of each cycle, from about -4 dBm, the figures
* depend on the tolerances. The default ones stopped slow_hot on a too-small
* step at +4 dBm. At tt and +4 dBm they read the gain 0.45 dB above reltol 1e-4
* (where gear agreed with trap) and Q1's reverse peak 4% below it, and reltol
* 1e-5 moved the two by another 0.4 dB and 3%. The tighter tolerances take five
* to six times as long, so they start at 0 dBm, below every corner's rating.
if $power ge 0
  option reltol=1e-4 itl4=100
end
save v(board_out) v(xdut.b1) v(xdut.e1) v(rfin) v(dvss)
save @d.xdut.xesd_in_p.diodevdd_2kv[vd] @d.xdut.xesd_in_n.diodevss_2kv[vd]
tran $&sample $&t_stop $&lead $&step_limit

* A transient that stops short gives no figures.
let reached = vecmax(time)
set reached = $&reached
let short = $reached lt 0.999 * $t_stop
if short
  echo "error: the transient at $power dBm stopped at $reached s, short of $t_stop s"
  quit 1
end

* peaks
* Q1's base-emitter voltage both ways, the pad's swing and the junction
* voltage of each of RFIN's diodes. linearize and fft make plots of their own,
* so the peaks are kept as variables.
let vbe = v(xdut.b1) - v(xdut.e1)
let forward_peak = vecmax(vbe)
let reverse_peak = vecmax(-vbe)
let pad_peak = vecmax(abs(v(rfin) - v(dvss)))
let vdd_peak = vecmax(@d.xdut.xesd_in_p.diodevdd_2kv[vd])
let vss_peak = vecmax(@d.xdut.xesd_in_n.diodevss_2kv[vd])
set forward_peak = $&forward_peak
set reverse_peak = $&reverse_peak
set pad_peak = $&pad_peak
set vdd_peak = $&vdd_peak
set vss_peak = $&vss_peak

* fundamental
* Against half the source's EMF. The simulator's steps sit off the fft's grid,
* so linearize's interpolation reads the gain up to 0.04 dB low where the steps
* are as long as the limit. The lead is the same in every run, so that this
* offset is common to the runs that set the 1 dB point. Cubic interpolation
* (interpolate() with polydegree 3) would avoid it, but it returned garbage
* where the steps are short against the time.
set specwindow = none
linearize v(board_out)
fft v(board_out)
let tone = mag(v(board_out))[12]
let gain = 20 * log10(tone / ($emf / 2))
echo "power_dbm = $power"
echo "gain_db = $&gain"
echo "vbe_forward_v = $forward_peak"
echo "vbe_reverse_v = $reverse_peak"
echo "pad_peak_v = $pad_peak"
echo "esd_vdd_peak_v = $vdd_peak"
echo "esd_vss_peak_v = $vss_peak"

.endc
.end
