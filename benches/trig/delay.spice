trig delay: shaped 1 and 2 pe pulses 20 mV above VTH, from a rest with OUT low

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref ibias 0 {iref}

* THRESHOLD THROUGH THE DAC RESISTANCE
* The operating point is taken with VTH at least rest above the baseline and the pin tied to its
* source, so that OUT rests low even where the block is bistable. VTH returns and the tie opens well
* before the pulse, which then sees the 10 kOhm alone.
.param count=1 overdrive=0.02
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

* OUT is read from the pulse on, and only when it was low at the pulse; otherwise the edge measure
* fails, because a block high at rest has no delay.
.control
* 1 PE, 20 MV
alterparam count=1
alterparam overdrive=0.02
reset
run
let level = vbase + 1*pe - 0.02
let tns = time*1e9
setscale tns
meas tran rest1 find v(out) at=$&pulse_ns
let after = v(out)*(rest1 lt out_max_low)*(tns ge pulse_ns)
meas tran tin1 when v(vin)=$&level rise=1
meas tran tout1 when after=$&half rise=1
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
meas tran rest2 find v(out) at=$&pulse_ns
let after = v(out)*(rest2 lt out_max_low)*(tns ge pulse_ns)
meas tran tin2 when v(vin)=$&level rise=1
meas tran tout2 when after=$&half rise=1
let td = tout2 - tin2
echo "td_od20_ns = $&td"
.endc
.end
