trig kickback: disturbance of the VTH pin on a 2 pe pulse 20 mV above VTH

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref ibias 0 {iref}

* THRESHOLD THROUGH THE DAC RESISTANCE
.param vth={vbase + 2*pe - 0.02}
Vth vthsrc 0 {vth}
Rth vthsrc vth {rth}

* SIPM PULSE AND FAST SHAPER
Bsipm sipm 0 V = {vbase} - {2*amp}*(exp(-max(time-{tpulse},0)/{tfall}) - exp(-max(time-{tpulse},0)/{trise}))
Xshaper sipm vin base shaper
Vbase base 0 {vbase}

* BLOCK AND LOAD
Xdut vdd 0 vin vth ibias out trig
Cload out 0 {cload}

.options method=gear
.csparam level={vth}
.csparam half={vdd/2}
.csparam settled={0.9*vdd}
.tran {tstep} {tstop} 0 {tmax}

.control
run

* FROM THE VIN CROSSING UNTIL OUT HAS SETTLED HIGH
meas tran tin when v(vin)=$&level rise=1
meas tran tsettle when v(out)=$&settled rise=1
meas tran vth_max max v(vth) from=$&tin to=$&tsettle
meas tran vth_min min v(vth) from=$&tin to=$&tsettle
let above = (vth_max - level)*1e3
let below = (level - vth_min)*1e3
let kick = above
if below gt above
  let kick = below
end
echo "kick_mv = $&kick"
.endc
.end
