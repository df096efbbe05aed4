trig supply: current from VDD with OUT low and high, VTH at both ends of the binding span, VIN down to the 2 pe undershoot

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
  let idd = idd_low
  if idd_high gt idd_low
    let idd = idd_high
  end
  echo "idd_baseline_ua = $low_1"
  echo "idd_baseline_ua = $low_3"
  echo "idd_under_ua = $low_2"
  echo "idd_under_ua = $low_4"
  echo "idd_low_ua = $&idd_low"
  echo "idd_high_ua = $&idd_high"
  echo "idd_ua = $&idd"
end
.endc
.end
