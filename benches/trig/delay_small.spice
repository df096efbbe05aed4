trig delay_small: 1 pe at 5, 10 and 30 mV above VTH, 4 pe at 20 and 50 mV above, from a rest with OUT low

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref ibias 0 {iref}

* THRESHOLD THROUGH THE DAC RESISTANCE
* The operating point is taken with VTH at least rest above the baseline and the pin tied to its
* source, so that OUT rests low even where the block is bistable. VTH returns and the tie opens well
* before the pulse, which then sees the 10 kOhm alone.
.param count=1 overdrive=0.005
.param vth={vbase + count*pe - overdrive}
.param vrest={max(vth, vbase + rest)}
Vth vthsrc 0 PWL(0 {vrest} {trest} {vrest} {trest + tedge} {vth})
Rth vthsrc vth {rth}
Stie vthsrc vth tie 0 tieswitch
Vtie tie 0 PWL(0 1 {topen} 1 {topen + tedge} 0)
.model tieswitch sw vt=0.5 vh=0 ron=1 roff=1e12

* SIPM PULSE AND FAST SHAPER
Bsipm sipm 0 V = {vbase} - {count*amp}*(exp(-max(time-{tpulse},0)/{tfall}) - exp(-max(time-{tpulse},0)/{trise}))
Xshaper sipm vin base shaper
Vbase base 0 {vbase}

* BLOCK AND LOAD
Xdut vdd 0 vin vth ibias out trig
Cload out 0 {cload}

.options method=gear
.csparam half={vdd/2}
.csparam out_max_low={0.1*vdd}
.csparam pulse_ns={tpulse*1e9}
.csparam vbase={vbase}
.csparam pe={pe}
.tran {tstep} {tstop} 0 {tmax}

* Each case is one measure from the VIN crossing to the OUT edge, so that a case without an edge
* fails alone and leaves the others standing. OUT is read from the pulse on, and only when it was low
* at the pulse.
.control
* 1 PE, 5 MV
alterparam count=1
alterparam overdrive=0.005
reset
run
let level = vbase + 1*pe - 0.005
let tns = time*1e9
setscale tns
meas tran rest_od5 find v(out) at=$&pulse_ns
let after = v(out)*(rest_od5 lt out_max_low)*(tns ge pulse_ns)
meas tran td_od5_ns trig v(vin) val=$&level rise=1 targ after val=$&half rise=1

* 1 PE, 10 MV
alterparam count=1
alterparam overdrive=0.01
reset
run
let level = vbase + 1*pe - 0.01
let tns = time*1e9
setscale tns
meas tran rest_od10 find v(out) at=$&pulse_ns
let after = v(out)*(rest_od10 lt out_max_low)*(tns ge pulse_ns)
meas tran td_od10_ns trig v(vin) val=$&level rise=1 targ after val=$&half rise=1

* 1 PE, 30 MV
alterparam count=1
alterparam overdrive=0.03
reset
run
let level = vbase + 1*pe - 0.03
let tns = time*1e9
setscale tns
meas tran rest_od30 find v(out) at=$&pulse_ns
let after = v(out)*(rest_od30 lt out_max_low)*(tns ge pulse_ns)
meas tran td_od30_ns trig v(vin) val=$&level rise=1 targ after val=$&half rise=1

* 4 PE, 20 MV
alterparam count=4
alterparam overdrive=0.02
reset
run
let level = vbase + 4*pe - 0.02
let tns = time*1e9
setscale tns
meas tran rest_4pe_od20 find v(out) at=$&pulse_ns
let after = v(out)*(rest_4pe_od20 lt out_max_low)*(tns ge pulse_ns)
meas tran td_4pe_od20_ns trig v(vin) val=$&level rise=1 targ after val=$&half rise=1

* 4 PE, 50 MV
alterparam count=4
alterparam overdrive=0.05
reset
run
let level = vbase + 4*pe - 0.05
let tns = time*1e9
setscale tns
meas tran rest_4pe_od50 find v(out) at=$&pulse_ns
let after = v(out)*(rest_4pe_od50 lt out_max_low)*(tns ge pulse_ns)
meas tran td_4pe_od50_ns trig v(vin) val=$&level rise=1 targ after val=$&half rise=1
.endc
.end
