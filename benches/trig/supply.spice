trig supply: current from VDD with OUT low and high, VTH at both ends of the binding span, VIN down to the 2 pe undershoot and swept across the trip points

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref ibias 0 {iref}

* THRESHOLD AND INPUT
Vth vthsrc 0 {vth_low}
Rth vthsrc vth {rth}
Vin vin 0 {vbase}

* BLOCK AND LOAD
Xdut vdd 0 vin vth ibias out trig
Cload out 0 {cload}

* OUT is low with VIN on the baseline and at the bottom of the 2 pe undershoot, and high with VIN
* 20 mV above VTH.
.csparam vbase={vbase}
.csparam vin_under={vin_under}
.csparam vth_low={vth_low}
.csparam vth_high={vth_high}
.csparam high_low={vth_low + overdrive_high}
.csparam high_high={vth_high + overdrive_high}
.csparam out_max_low={0.1*vdd}
.csparam out_min_high={0.9*vdd}
.csparam sweep_step={sweep_step}
.csparam sweep_low={vth_low - sweep_below}
.csparam sweep_high={vth_high - sweep_below}

.control
* Each op makes a new plot, so the figures are kept in shell variables. The levels are altered to
* vectors, because $& text keeps six digits and would move VIN at the undershoot by 0.3 uV.
* VTH 20 MV ABOVE THE BASELINE
alter vth dc = vth_low
alter vin dc = vbase
op
let idd = -i(vdd)*1e6
let level = v(out)
set low_1 = "$&idd"
set out_low_1 = "$&level"
alter vin dc = vin_under
op
let idd = -i(vdd)*1e6
let level = v(out)
set low_2 = "$&idd"
set out_low_2 = "$&level"
alter vin dc = high_low
op
let idd = -i(vdd)*1e6
let level = v(out)
set high_1 = "$&idd"
set out_high_1 = "$&level"

* VTH 60 MV ABOVE THE BASELINE
alter vth dc = vth_high
alter vin dc = vbase
op
let idd = -i(vdd)*1e6
let level = v(out)
set low_3 = "$&idd"
set out_low_3 = "$&level"
alter vin dc = vin_under
op
let idd = -i(vdd)*1e6
let level = v(out)
set low_4 = "$&idd"
set out_low_4 = "$&level"
alter vin dc = high_high
op
let idd = -i(vdd)*1e6
let level = v(out)
set high_2 = "$&idd"
set out_high_2 = "$&level"

* VIN SWEPT UP AND DOWN ACROSS THE TRIP POINTS
* From 25 mV below VTH, beyond the offset limit, to the high state. Each DC point starts from the one before. Only points with OUT in either state count, so the decision
* point itself is left out, but the low state just below the rising trip, where E has begun to fall and
* the second inverter conducts, is taken.
alter vth dc = vth_low
dc vin $&sweep_low $&high_low $&sweep_step
let idd = -i(vdd)*1e6*((v(out) lt out_max_low) + (v(out) gt out_min_high))
let most = vecmax(idd)
set up_1 = "$&most"
dc vin $&high_low $&sweep_low -$&sweep_step
let idd = -i(vdd)*1e6*((v(out) lt out_max_low) + (v(out) gt out_min_high))
let most = vecmax(idd)
set down_1 = "$&most"
alter vth dc = vth_high
dc vin $&sweep_high $&high_high $&sweep_step
let idd = -i(vdd)*1e6*((v(out) lt out_max_low) + (v(out) gt out_min_high))
let most = vecmax(idd)
set up_2 = "$&most"
dc vin $&high_high $&sweep_high -$&sweep_step
let idd = -i(vdd)*1e6*((v(out) lt out_max_low) + (v(out) gt out_min_high))
let most = vecmax(idd)
set down_2 = "$&most"

* OUTPUT STATES
echo "out_low_v = $out_low_1"
echo "out_low_v = $out_low_2"
echo "out_low_v = $out_low_3"
echo "out_low_v = $out_low_4"
echo "out_high_v = $out_high_1"
echo "out_high_v = $out_high_2"
let good = 1
if $out_low_1 gt out_max_low or $out_low_2 gt out_max_low
  let good = 0
end
if $out_low_3 gt out_max_low or $out_low_4 gt out_max_low
  let good = 0
end
if $out_high_1 lt out_min_high or $out_high_2 lt out_min_high
  let good = 0
end

* CURRENTS, PRINTED ONLY WHEN OUT SITS IN THE STATE MEANT
if good eq 1
  let idd_low = $low_1
  if $low_2 gt idd_low
    let idd_low = $low_2
  end
  if $low_3 gt idd_low
    let idd_low = $low_3
  end
  if $low_4 gt idd_low
    let idd_low = $low_4
  end
  let idd_high = $high_1
  if $high_2 gt idd_high
    let idd_high = $high_2
  end
  let sweep_1 = $up_1
  if $down_1 gt sweep_1
    let sweep_1 = $down_1
  end
  let sweep_2 = $up_2
  if $down_2 gt sweep_2
    let sweep_2 = $down_2
  end
  let idd_sweep = sweep_1
  if sweep_2 gt idd_sweep
    let idd_sweep = sweep_2
  end
  let idd = idd_low
  if idd_high gt idd
    let idd = idd_high
  end
  if idd_sweep gt idd
    let idd = idd_sweep
  end
  echo "idd_baseline_ua = $low_1"
  echo "idd_baseline_ua = $low_3"
  echo "idd_under_ua = $low_2"
  echo "idd_under_ua = $low_4"
  echo "idd_low_ua = $&idd_low"
  echo "idd_high_ua = $&idd_high"
  echo "idd_sweep_ua = $&sweep_1"
  echo "idd_sweep_ua = $&sweep_2"
  echo "idd_ua = $&idd"
end
.endc
.end
