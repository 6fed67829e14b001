* large_signal_tones: two tones at 2.44 and 2.45 GHz on the reference mount, IIP3 from a transient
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
* -30 dBm available from each tone, 20 mV peak EMF, in series behind 50 ohm
vtone_low tone 0 dc 0 sin(0 20m 2.44e9)
vtone_high source tone dc 0 sin(0 20m 2.45e9)
rsource source board_in 50
rload board_out 0 50

xdut rfin rfout atest dvdda dvddd dvss dvssrf trim0 trim1 trim2 trim3 trim4 path_en dump_n ganmatch

.include benches/search.inc

.control
* TONES
* As in iip3.sp: 20 ns to settle from the operating point at the trimmed code,
* which the search leaves, then exactly one period of the 10 MHz spacing in 8192
* samples, so that every tone falls on a bin.
set specwindow = none
save v(board_out)
let window = 100n
let sample = window / 8192
let lead = 20n
let t_stop = lead + window - sample
tran $&sample $&t_stop $&lead
linearize v(board_out)
fft v(board_out)

* PRODUCTS
* Bin k is k times 10 MHz.
let out = mag(v(board_out))
let low_product = out[243]
let low_tone = out[244]
let high_tone = out[245]
let high_product = out[246]

* INTERCEPT
* Gain against the 10 mV peak that the matched source delivers, and each tone
* against the product beside it, the lower of the two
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
.endc
.end
