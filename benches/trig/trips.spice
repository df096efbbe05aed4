trig trips: DC sweeps of VIN up and down through VTH, at VDD and VDD -/+ 60 mV

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref ibias 0 {iref}

* THRESHOLD AND INPUT
Vth vthsrc 0 {vth_ramp}
Rth vthsrc vth {rth}
Vin vin 0 {vth_ramp}

* BLOCK AND LOAD
Xdut vdd 0 vin vth ibias out trig
Cload out 0 {cload}

.csparam half={vdd/2}
.csparam level={vth_ramp}
.csparam bottom={vth_ramp - span}
.csparam top={vth_ramp + span}
.csparam dc_step={dc_step}
.csparam vdd_up={vdd + 0.06}
.csparam vdd_down={vdd - 0.06}

* Each sweep makes a new plot, so figures are carried in shell variables. The falling sweep can lose
* the high state at the rising trip point and then reads the rising trip again; this was seen on the
* schematic and on the extracted netlist, and is a listed miss of the trip-point cross-check.
.control
let back = -dc_step
dc vin $&bottom $&top $&dc_step
meas dc vup when v(out)=$&half rise=1
let up = (vup - level)*1e3
set trip_up = "$&up"
dc vin $&top $&bottom $&back
meas dc vdown when v(out)=$&half fall=1
let down = (vdown - level)*1e3
echo "dc_trip_up_mv = $trip_up"
echo "dc_trip_down_mv = $&down"

* RISING TRIP WITH VDD 60 MV UP AND DOWN
alter vdd dc = $&vdd_up
dc vin $&bottom $&top $&dc_step
meas dc vup_high when v(out)=$&half rise=1
let shift_high = (vup_high - level)*1e3 - $trip_up
set shift_high = "$&shift_high"
alter vdd dc = $&vdd_down
dc vin $&bottom $&top $&dc_step
meas dc vup_low when v(out)=$&half rise=1
let shift_low = (vup_low - level)*1e3 - $trip_up
let shift = abs(shift_low)
if abs($shift_high) gt shift
  let shift = abs($shift_high)
end
echo "line_shift_mv = $&shift"
.endc
.end
