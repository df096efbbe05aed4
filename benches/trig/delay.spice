trig delay: shaped 1 and 2 pe pulses 20 mV above VTH, and 1 pe 30 mV above

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref ibias 0 {iref}

* THRESHOLD THROUGH THE DAC RESISTANCE
.param count=1 overdrive=0.02
.param vth={vbase + count*pe - overdrive}
Vth vthsrc 0 {vth}
Rth vthsrc vth {rth}

* SIPM PULSE AND FAST SHAPER
Bsipm sipm 0 V = {vbase} - {count*amp}*(exp(-max(time-{tpulse},0)/{tfall}) - exp(-max(time-{tpulse},0)/{trise}))
Xshaper sipm vin base shaper
Vbase base 0 {vbase}

* BLOCK AND LOAD
Xdut vdd 0 vin vth ibias out trig
Cload out 0 {cload}

.options method=gear
.csparam half={vdd/2}
.csparam vbase={vbase}
.csparam pe={pe}
.tran {tstep} {tstop} 0 {tmax}

.control
* 1 PE, 20 MV
alterparam count=1
alterparam overdrive=0.02
reset
run
let level = vbase + 1*pe - 0.02
let tns = time*1e9
setscale tns
meas tran tin1 when v(vin)=$&level rise=1
meas tran tout1 when v(out)=$&half rise=1
let td = tout1 - tin1
echo "td_od20_ns = $&td"

* 2 PE, 20 MV
alterparam count=2
alterparam overdrive=0.02
reset
run
let level = vbase + 2*pe - 0.02
let tns = time*1e9
setscale tns
meas tran tin2 when v(vin)=$&level rise=1
meas tran tout2 when v(out)=$&half rise=1
let td = tout2 - tin2
echo "td_od20_ns = $&td"

* 1 PE, 30 MV
alterparam count=1
alterparam overdrive=0.03
reset
run
let level = vbase + 1*pe - 0.03
let tns = time*1e9
setscale tns
meas tran tin3 when v(vin)=$&level rise=1
meas tran tout3 when v(out)=$&half rise=1
let td = tout3 - tin3
echo "td_od30_ns = $&td"
.endc
.end
