* large_signal: compression, IIP3 and the input power rating at 2.45 GHz on the reference mount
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
* Two tones in series behind 50 ohm, both off until a step sets its amplitude
vtone_low tone 0 dc 0 sin(0 0 2.44e9)
vtone_high source tone dc 0 sin(0 0 2.45e9)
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
* Junction voltage of each diode at each decade of forward current from 1 pA to
* 10 mA, both tables in one list. The current is the diode's own, because the
* 1 Tohm shunts would add to a source's current below 1 nA. The sweep reads the
* junction voltage of RFIN's diodes, which unlike their current holds no
* charging current of their capacitance.
set esd_names = ( diodevdd diodevss )
set esd_fixtures = ( d.xdio_vdd.diodevdd_2kv d.xdio_vss.diodevss_2kv )
set esd_devices = ( d.xdut.xesd_in_p.diodevdd_2kv d.xdut.xesd_in_n.diodevss_2kv )
set decades = ( -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 )
save @{$esd_fixtures[1]}[vd] @{$esd_fixtures[1]}[id] @{$esd_fixtures[2]}[vd] @{$esd_fixtures[2]}[id]
dc vdio 0 1.5 2m
set esd_tables = ( )
foreach side 1 2
  set fixture = $esd_fixtures[$side]
  let junction = @{$fixture}[vd]
  let decade = log10(abs(@{$fixture}[id]) + 1e-30)
  let count = length(junction)
  let index = vector(count)
  foreach level $decades
    let above = decade ge $level
    if vecmax(above) eq 0
      echo "error: $esd_names[$side] passes less than 1e$level A at 1.5 V"
    end
    let step = vecmin(index + count * (1 - above))
    if step eq 0
      echo "error: $esd_names[$side] passes 1e$level A already at 0 V"
    end
    let low = step - 1
    let crossing = junction[low] + ($level - decade[low]) * (junction[step] - junction[low]) / (decade[step] - decade[low])
    set esd_tables = ( $esd_tables $&crossing )
  end
end
echo "$esd_names[1] junction at 1 pA to 10 mA, a decade apart, $esd_tables[1-11] V"
echo "$esd_names[2] junction at 1 pA to 10 mA, a decade apart, $esd_tables[12-22] V"
echo "esd_vdd_v_1ua = $esd_tables[7]"
echo "esd_vss_v_1ua = $esd_tables[18]"

* TWO TONES
* As in iip3.sp, -30 dBm from each tone, 20 ns to settle, then exactly one
* period of the 10 MHz spacing in 8192 samples, so that every tone falls on a
* bin. Bin k is k times 10 MHz. The two tones run ahead of the sweep, which
* tightens the tolerances.
echo "two tones at -30 dBm each"
set specwindow = none
reset
alter @vcode[dc] = $best_code
alter @vtone_low[sin] = [ 0 20m 2.44e9 ]
alter @vtone_high[sin] = [ 0 20m 2.45e9 ]
save v(board_out)
let window = 100n
let sample = window / 8192
let lead = 20n
let t_stop = lead + window - sample
tran $&sample $&t_stop $&lead
linearize v(board_out)
fft v(board_out)
let out = mag(v(board_out))
let low_product = out[243]
let low_tone = out[244]
let high_tone = out[245]
let high_product = out[246]
let iip3_gain = 20 * log10(low_tone / 10m)
let product = low_product
if high_product gt low_product
  let product = high_product
end
let im3_dbc = 20 * log10(product / low_tone)
let iip3_low = -30 + 10 * log10(low_tone / low_product)
let iip3_high = -30 + 10 * log10(high_tone / high_product)
let iip3_dbm = iip3_low
if iip3_high lt iip3_low
  let iip3_dbm = iip3_high
end
echo "iip3_gain_db = $&iip3_gain"
echo "im3_dbc = $&im3_dbc"
echo "iip3_dbm = $&iip3_dbm"

* POWER SWEEP
* A single tone at 2.45 GHz, 2 dB steps on the even grid and 1 dB steps from 0.5
* dB of compression until the 1 dB point is passed. Each step is a transient
* from its own operating point after a reset, which ngspice-45 needs after a
* transient in a deck with mutual inductors and which drops every alter, so the
* code and the tone are set again. The fft covers exactly 12 periods after the
* 20 ns lead in 512 samples, and the peaks are read over the same window. The
* step limit is 1/33 of a period, as in iip3.sp.
* Rectification at Q1's base shifts its bias for tens of ns. After the lead at
* +6 dBm on tt, the fundamental was within 0.2% and Q1's reverse VBE peak within
* 1.1% of their values 25 ns later.
let window = 12 / 2.45e9
let sample = window / 512
let step_limit = window / 400
set window = $&window
set sample = $&sample
set step_limit = $&step_limit
set lead = 20n
set powers = ( )
set gains = ( )
set vbe_forward = ( )
set vbe_reverse = ( )
set pad_peaks = ( )
set esd_margins = ( )
set esd_currents = ( )
set bvebo = 1.0 ; npn13G2's minimum at 1 uA, SG13G2 Process Specification section 3.1
set power = -40
set step = 0
set passed = 0
while $power le 6
  let step = $step + 1
  set step = $&step
  echo "power step $step at $power dBm"
  reset
  alter @vcode[dc] = $best_code
  let emf = sqrt(0.4 * 10^($power / 10))
  set emf = $&emf
  alter @vtone_low[sin] = [ 0 0 2.44e9 ]
  alter @vtone_high[sin] = [ 0 $emf 2.45e9 ]

  * heavy drive
  * Once Q1 is cut off over part of each cycle, from about -4 dBm, the figures
  * depend on the tolerances. The default ones stopped slow_hot on a too-small
  * step at +4 dBm. At tt and +4 dBm they read the gain 0.45 dB above reltol 1e-4
  * (where gear agreed with trap) and Q1's reverse peak 4% below it, and reltol
  * 1e-5 moved the two by another 0.4 dB and 3%. The tighter tolerances take two
  * to three times as long, so they start at 0 dBm, below every corner's
  * rating. The options are set after each reset, because a reset may drop them.
  if $power ge 0
    option reltol=1e-4 itl4=100
  end
  save v(board_out) v(xdut.b1) v(xdut.e1) v(rfin) v(dvss)
  save @d.xdut.xesd_in_p.diodevdd_2kv[vd] @d.xdut.xesd_in_n.diodevss_2kv[vd]
  let t_stop = $lead + $window - $sample
  set t_stop = $&t_stop
  tran $sample $t_stop $lead $step_limit

  * A transient that stops short ends the sweep, so that no stale peak is kept.
  set reached = 0
  let reached = vecmax(time)
  set reached = $&reached
  let short = $reached lt 0.999 * $t_stop
  if short
    echo "error: the transient at $power dBm stopped at $reached s, short of $t_stop s"
    break
  end

  * peaks
  * Each diode's current at its peak junction voltage, interpolated on the log
  * of the current between the decades of its table
  let vbe = v(xdut.b1) - v(xdut.e1)
  let forward_peak = vecmax(vbe)
  let reverse_peak = vecmax(-vbe)
  let pad_peak = vecmax(abs(v(rfin) - v(dvss)))
  let margin = -1e9
  let current_log = -30
  foreach side 1 2
    set device = $esd_devices[$side]
    let junction_peak = vecmax(@{$device}[vd])
    let first = 11 * ($side - 1) + 1
    let microamp = first + 6
    set microamp = $&microamp
    let at = first
    let last = first + 9
    while at lt last
      let above = at + 1
      set above = $&above
      if junction_peak lt $esd_tables[$above]
        break
      end
      let at = above
    end
    let upper = at + 1
    set at = $&at
    set upper = $&upper
    let level = at - first + 1
    set level = $&level
    let decade_log = $decades[$level] + (junction_peak - $esd_tables[$at]) / ($esd_tables[$upper] - $esd_tables[$at])
    if decade_log gt current_log
      let current_log = decade_log
    end
    if junction_peak - $esd_tables[$microamp] gt margin
      let margin = junction_peak - $esd_tables[$microamp]
    end
  end
  let esd_current = 10^current_log
  set forward_peak = $&forward_peak
  set reverse_peak = $&reverse_peak
  set pad_peak = $&pad_peak
  set margin = $&margin
  set esd_current = $&esd_current

  * fundamental
  * Against half the source's EMF. The simulator's steps sit off the fft's grid,
  * so linearize's interpolation reads the gain up to 0.04 dB low where the steps
  * are as long as the limit. The lead is the same at every step, so that this
  * offset is common to the steps that set the 1 dB point. Cubic interpolation
  * (interpolate() with polydegree 3) would avoid it, but it returned garbage
  * where the steps are short against the time.
  linearize v(board_out)
  fft v(board_out)
  let tone = mag(v(board_out))[12]
  let gain = 20 * log10(tone / ($emf / 2))
  set gain = $&gain
  echo "step $step at $power dBm, gain $gain dB, Q1 VBE $forward_peak V forward and $reverse_peak V reverse, pad $pad_peak V, ESD $esd_current A"
  set powers = ( $powers $power )
  set gains = ( $gains $gain )
  set vbe_forward = ( $vbe_forward $forward_peak )
  set vbe_reverse = ( $vbe_reverse $reverse_peak )
  set pad_peaks = ( $pad_peaks $pad_peak )
  set esd_margins = ( $esd_margins $margin )
  set esd_currents = ( $esd_currents $esd_current )

  * next power
  let compression = ($gains[1]) - ($gain)
  if compression ge 1
    set passed = 1
  end
  let next_power = 2 * floor($power / 2 + 1e-6) + 2
  if $power lt -30
    let next_power = -30
  end
  if $passed = 0
    if compression ge 0.5
      let next_power = $power + 1
    end
  end
  set power = $&next_power
end
set last = $#powers
if $last lt 3
  echo "error: the power sweep left $last steps, fewer than 3"
end

* SMALL-SIGNAL GAIN
echo "gain_db = $gains[1]"
echo "gain_power_dbm = $powers[1]"

* 1 DB COMPRESSION
* The first step at least 1 dB under the lowest step's gain, and the power
* interpolated on the gain in dB between it and the step before
set found = 0
set index = 2
while $index le $last
  if $found = 0
    let compression = ($gains[1]) - ($gains[$index])
    if compression ge 1
      set found = 1
      let low = $index - 1
      set low = $&low
      let compression_low = ($gains[1]) - ($gains[$low])
      let ip1db = $powers[$low] + (1 - compression_low) * ($powers[$index] - ($powers[$low])) / (compression - compression_low)
      let op1db = ip1db + $gains[1] - 1
      echo "ip1db_dbm = $&ip1db"
      echo "op1db_dbm = $&op1db"
    end
  end
  let index = $index + 1
  set index = $&index
end
if $found = 0
  echo "error: the gain stays within 1 dB of its small-signal value up to $powers[$last] dBm"
end

* INPUT POWER RATING
* The highest available power at which Q1's reverse VBE peak stays under BVEBO
* and each ESD diode's peak junction voltage under its voltage at 1 uA. Each
* criterion's crossing is interpolated on the source's EMF, in which both peaks
* are close to linear near their limits.
set vbe_found = 0
set esd_found = 0
set index = 1
while $index le $last
  let low = $index - 1
  set low = $&low
  if $vbe_found = 0
    if $vbe_reverse[$index] ge $bvebo
      set vbe_found = 1
      if $index = 1
        echo "error: Q1's reverse VBE reaches $bvebo V already at $powers[1] dBm"
      else
        let emf_low = sqrt(0.4 * 10^($powers[$low] / 10))
        let emf_high = sqrt(0.4 * 10^($powers[$index] / 10))
        let emf = emf_low + ($bvebo - $vbe_reverse[$low]) * (emf_high - emf_low) / ($vbe_reverse[$index] - $vbe_reverse[$low])
        let rating_vbe = 10 * log10(emf^2 / 0.4)
        set rating_vbe = $&rating_vbe
        echo "rating_vbe_dbm = $rating_vbe"
      end
    end
  end
  if $esd_found = 0
    if $esd_margins[$index] ge 0
      set esd_found = 1
      if $index = 1
        echo "error: an ESD diode passes 1 uA already at $powers[1] dBm"
      else
        let emf_low = sqrt(0.4 * 10^($powers[$low] / 10))
        let emf_high = sqrt(0.4 * 10^($powers[$index] / 10))
        let emf = emf_low - ($esd_margins[$low]) * (emf_high - emf_low) / ($esd_margins[$index] - ($esd_margins[$low]))
        let rating_esd = 10 * log10(emf^2 / 0.4)
        set rating_esd = $&rating_esd
        echo "rating_esd_dbm = $rating_esd"
      end
    end
  end
  let index = $index + 1
  set index = $&index
end
set rating = $powers[$last]
set rating_limit = 0
if $vbe_found = 1
  set rating = $rating_vbe
  set rating_limit = 1
end
if $esd_found = 1
  if $rating_esd lt $rating
    set rating = $rating_esd
    set rating_limit = 2
  end
end
if $rating_limit = 0
  echo "input power rating limited by neither criterion up to the top of the sweep"
end
if $rating_limit = 1
  echo "input power rating limited by Q1's reverse VBE at BVEBO, $bvebo V"
end
if $rating_limit = 2
  echo "input power rating limited by an ESD diode of RFIN at 1 uA"
end
echo "rating_dbm = $rating"
echo "rating_limit = $rating_limit"

* TOP OF THE SWEEP
set index = 1
while $index le $last
  foreach top 4 6
    let at_top = abs($powers[$index] - $top) lt 0.01
    if at_top
      echo "gain_{$top}dbm_db = $gains[$index]"
      echo "vbe_forward_{$top}dbm_v = $vbe_forward[$index]"
      echo "vbe_reverse_{$top}dbm_v = $vbe_reverse[$index]"
      echo "pad_peak_{$top}dbm_v = $pad_peaks[$index]"
      echo "esd_current_{$top}dbm_a = $esd_currents[$index]"
    end
  end
  let index = $index + 1
  set index = $&index
end

.endc
.end
