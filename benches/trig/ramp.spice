trig ramp: trip points on a slow ramp over VTH -/+ span

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref ibias 0 {iref}

* THRESHOLD AND RAMP
.param thalf={2*span/rate}
Vth vthsrc 0 {vth_ramp}
Rth vthsrc vth {rth}
Vin vin 0 PWL(0 {vth_ramp-span} {thalf} {vth_ramp+span} {2*thalf} {vth_ramp-span})

* BLOCK AND LOAD
Xdut vdd 0 vin vth ibias out trig
Cload out 0 {cload}

.csparam half={vdd/2}
.csparam level={vth_ramp}
.csparam thalf={thalf}
.tran {ramp_step} {2*thalf} 0 {ramp_max_step}

.control
run

* OUT MUST START LOW, RISE ONCE ON THE WAY UP AND FALL ONCE ON THE WAY DOWN
let high = v(out) gt $&half
let start = high[0]
let last = length(high) - 1
let before = last - 1
let step = high[1,$&last] - high[0,$&before]
let up = step gt 0.5
let down = step lt -0.5
let rises = floor(mean(up)*length(up) + 0.5)
let falls = floor(mean(down)*length(down) + 0.5)
echo "ramp_rises = $&rises"
echo "ramp_falls = $&falls"

if rises eq 1 and falls eq 1 and start eq 0
  meas tran tup when v(out)=$&half rise=1
  meas tran tdown when v(out)=$&half fall=1
  if tup lt thalf and tdown gt thalf
    meas tran vup find v(vin) at=$&tup
    meas tran vdown find v(vin) at=$&tdown
    let trip_up = (vup - level)*1e3
    let trip_down = (vdown - level)*1e3
    let offset = (trip_up + trip_down)/2
    let hyst = trip_up - trip_down
    echo "trip_up_mv = $&trip_up"
    echo "trip_down_mv = $&trip_down"
    echo "offset_mv = $&offset"
    echo "hyst_mv = $&hyst"
  end
end
.endc
.end
