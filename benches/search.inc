* Trim code search, included by every deck that runs the part at its trimmed code.
* The deck gives vvdda and vvddd the corner's supplies as their dc values, drives
* the trim pins from vcode's dc value and the mode pins from vpath and vdump, and
* forces ATEST through 100 ohm from vforce, closed at dc. The search leaves the
* deck at its corner in mode 00 with the code found in vcode and in $best_code.
.control

* CORNER
set corner_temp = $temp
let corner_vdd = @vvdda[dc]
let corner_vddd = @vvddd[dc]
set corner_vdd = $&corner_vdd
set corner_vddd = $&corner_vddd
echo "corner at $corner_temp C, VDDA $corner_vdd V, VDDD $corner_vddd V"

* SEARCH
* As the tester trims: 27 C, VDDA 1.80 V, mode 01 with ATEST at 1.5 V. Five
* halvings find the highest code whose 50 times the pin current stays at or below
* the target, then the nearer of that code and the next is kept. The target is
* make size's collector current at 27 C (make size BETA=100 RS=50 F=2.45e9).
* Each operating point starts from the last one.
set target = 5.030759e-3
alter @vpath[dc] = $corner_vddd
alter @vdump[dc] = $corner_vddd
alter @vforce[dc] = 1.5
alter @vvdda[dc] = 1.8
option temp = 27
set code_low = 0
set code_high = 31
repeat 5
  let code_mid = floor(($code_low + $code_high + 1) / 2)
  set code_mid = $&code_mid
  alter @vcode[dc] = $code_mid
  op
  let pin = -50 * i(vforce)
  if pin le $target
    set code_low = $code_mid
  else
    let code_next = $code_mid - 1
    set code_high = $&code_next
  end
end
alter @vcode[dc] = $code_low
op
let miss = abs(-50 * i(vforce) - $target)
set miss_low = $&miss
let code_up = $code_low + 1 - ($code_low ge 31)
set code_up = $&code_up
alter @vcode[dc] = $code_up
op
let miss = abs(-50 * i(vforce) - $target)
let best = $code_low
if miss < $miss_low
  let best = $code_up
end
set best_code = $&best
echo "code = $best_code"

* BACK TO THE CORNER
alter @vcode[dc] = $best_code
alter @vpath[dc] = 0
alter @vdump[dc] = 0
alter @vvdda[dc] = $corner_vdd
option temp = $corner_temp
.endc
