trig range: VIN swept from 0 V to VDD and back, VTH at both ends of the binding span

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref ibias 0 {iref}

* THRESHOLD AND SWEEP
.param level=0.37 thalf=20u
Vth vthsrc 0 {level}
Rth vthsrc vth {rth}
Vin vin 0 PWL(0 0 {thalf} {vdd} {2*thalf} 0)

* BLOCK AND LOAD
Xdut vdd 0 vin vth ibias out trig
Cload out 0 {cload}

.csparam half={vdd/2}
.csparam vth_low={vth_low}
.csparam vth_high={vth_high}
.csparam thalf={thalf}
.tran 1n {2*thalf} 0 10n

* OUT must rise once while VIN rises and fall once while it falls.
.control
alterparam level=$&vth_low
reset
run
let high = v(out) gt $&half
let last = length(high) - 1
let before = last - 1
let step = high[1,$&last] - high[0,$&before]
let moves = step ne 0
let late = time gt $&thalf
let split = length(late) - floor(mean(late)*length(late) + 0.5)
let top = split - 1
let rising = moves[0,$&top]
let falling = moves[$&split,$&before]
let flips_up = floor(mean(rising)*length(rising) + 0.5)
let flips_down = floor(mean(falling)*length(falling) + 0.5)
let right = high[0] eq 0 and high[$&top] eq 1 and high[$&last] eq 0
set up_1 = "$&flips_up"
set down_1 = "$&flips_down"
set right_1 = "$&right"

alterparam level=$&vth_high
reset
run
let high = v(out) gt $&half
let last = length(high) - 1
let before = last - 1
let step = high[1,$&last] - high[0,$&before]
let moves = step ne 0
let late = time gt $&thalf
let split = length(late) - floor(mean(late)*length(late) + 0.5)
let top = split - 1
let rising = moves[0,$&top]
let falling = moves[$&split,$&before]
let flips_up = floor(mean(rising)*length(rising) + 0.5)
let flips_down = floor(mean(falling)*length(falling) + 0.5)
let right = high[0] eq 0 and high[$&top] eq 1 and high[$&last] eq 0
set up_2 = "$&flips_up"
set down_2 = "$&flips_down"
set right_2 = "$&right"

* Each run makes a new plot, so the counts are carried in shell variables and printed only when OUT
* was low at 0 V, high at VDD and low again at the end of both runs.
if $right_1 eq 1 and $right_2 eq 1
  echo "range_flips = $up_1"
  echo "range_flips = $down_1"
  echo "range_flips = $up_2"
  echo "range_flips = $down_2"
else
  echo "range: OUT was not low at 0 V, high at VDD and low at the end in both runs"
end
.endc
.end
