trig delay_small: 1 pe at 5 and 10 mV above VTH, 4 pe at 20 and 50 mV above

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref ibias 0 {iref}

* THRESHOLD THROUGH THE DAC RESISTANCE
.param count=1 overdrive=0.005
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

* Each case is one measure from the VIN crossing to the OUT edge, so that a case without an edge
* fails alone and leaves the others standing.
.control
* 1 PE, 5 MV
alterparam count=1
alterparam overdrive=0.005
reset
run
let level = vbase + 1*pe - 0.005
let tns = time*1e9
setscale tns
meas tran td_od5_ns trig v(vin) val=$&level rise=1 targ v(out) val=$&half rise=1

* 1 PE, 10 MV
alterparam count=1
alterparam overdrive=0.01
reset
run
let level = vbase + 1*pe - 0.01
let tns = time*1e9
setscale tns
meas tran td_od10_ns trig v(vin) val=$&level rise=1 targ v(out) val=$&half rise=1

* 4 PE, 20 MV
alterparam count=4
alterparam overdrive=0.02
reset
run
let level = vbase + 4*pe - 0.02
let tns = time*1e9
setscale tns
meas tran td_4pe_od20_ns trig v(vin) val=$&level rise=1 targ v(out) val=$&half rise=1

* 4 PE, 50 MV
alterparam count=4
alterparam overdrive=0.05
reset
run
let level = vbase + 4*pe - 0.05
let tns = time*1e9
setscale tns
meas tran td_4pe_od50_ns trig v(vin) val=$&level rise=1 targ v(out) val=$&half rise=1
.endc
.end
