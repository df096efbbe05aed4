trig line: VDD steps of 60 mV in 1 ns with VIN 10 mV below and above VTH

* SUPPLY AND BIAS
.param step=0.06 away=-0.01
Vdd vdd 0 PWL(0 {vdd} 300n {vdd} 301n {vdd+step} 700n {vdd+step} 701n {vdd} 1100n {vdd} 1101n {vdd-step} 1500n {vdd-step} 1501n {vdd} 1900n {vdd})
Iref ibias 0 {iref}

* THRESHOLD AND INPUT
Vth vthsrc 0 {vth_ramp}
Rth vthsrc vth {rth}
Vin vin 0 {vth_ramp + away}

* BLOCK AND LOAD
Xdut vdd 0 vin vth ibias out trig
Cload out 0 {cload}

.csparam half={vdd/2}
.csparam level={vth_ramp}
.tran 0.1n 1900n 0 1n

.control
* FALSE TOGGLES, VIN BELOW AND THEN ABOVE VTH
alterparam away=-0.01
reset
run
let high = v(out) gt $&half
let last = length(high) - 1
let before = last - 1
let step = high[1,$&last] - high[0,$&before]
let moves = step ne 0
let flips = floor(mean(moves)*length(moves) + 0.5)
let right = high[0] eq 0
set flips_1 = "$&flips"
set right_1 = "$&right"

alterparam away=0.01
reset
run
let high = v(out) gt $&half
let last = length(high) - 1
let before = last - 1
let step = high[1,$&last] - high[0,$&before]
let moves = step ne 0
let flips = floor(mean(moves)*length(moves) + 0.5)
let right = high[0] eq 1
set flips_2 = "$&flips"
set right_2 = "$&right"

* The counts are printed only when OUT started low below VTH and high above it.
if $right_1 eq 1 and $right_2 eq 1
  echo "line_flips = $flips_1"
  echo "line_flips = $flips_2"
else
  echo "line: OUT did not start low with VIN below VTH and high with VIN above it"
end
.endc
.end
