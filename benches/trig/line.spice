trig line: VDD steps of 60 mV in 1 ns with VIN 10 mV below and above VTH, from a rest in the state meant

* SUPPLY AND BIAS
.param step=0.06 away=-0.01
Vdd vdd 0 PWL(0 {vdd} 300n {vdd} 301n {vdd+step} 700n {vdd+step} 701n {vdd} 1100n {vdd} 1101n {vdd-step} 1500n {vdd-step} 1501n {vdd} 1900n {vdd})
Iref ibias 0 {iref}

* THRESHOLD AND INPUT
* The operating point is taken with VTH rest beyond VIN and the pin tied to its source, so that OUT
* starts low below VTH and high above it even where the block is bistable. VTH returns and the tie
* opens long before the first supply step.
.param vstill={vth_ramp + away}
.param vrest={vstill - sgn(away)*rest}
Vth vthsrc 0 PWL(0 {vrest} {trest} {vrest} {trest + tedge} {vth_ramp})
Rth vthsrc vth {rth}
Stie vthsrc vth tie 0 tieswitch
Vtie tie 0 PWL(0 1 {topen} 1 {topen + tedge} 0)
.model tieswitch sw vt=0.5 vh=0 ron=1 roff=1e12
Vin vin 0 {vstill}

* BLOCK AND LOAD
Xdut vdd 0 vin vth ibias out trig
Cload out 0 {cload}

* Edges are counted from 200 ns on, 100 ns before the first supply step.
.csparam half={vdd/2}
.csparam watch=200e-9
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
let late = time gt $&watch
let moves = (step ne 0)*late[1,$&last]
let flips = floor(mean(moves)*length(moves) + 0.5)
meas tran start_1 find v(out) at=$&watch
let right = start_1 lt $&half
set flips_1 = "$&flips"
set right_1 = "$&right"

alterparam away=0.01
reset
run
let high = v(out) gt $&half
let last = length(high) - 1
let before = last - 1
let step = high[1,$&last] - high[0,$&before]
let late = time gt $&watch
let moves = (step ne 0)*late[1,$&last]
let flips = floor(mean(moves)*length(moves) + 0.5)
meas tran start_2 find v(out) at=$&watch
let right = start_2 gt $&half
set flips_2 = "$&flips"
set right_2 = "$&right"

* The counts are printed only when OUT was low below VTH and high above it when counting began.
if $right_1 eq 1 and $right_2 eq 1
  echo "line_flips = $flips_1"
  echo "line_flips = $flips_2"
else
  echo "line: OUT was not low with VIN below VTH and high with VIN above it at 200 ns"
end
.endc
.end
