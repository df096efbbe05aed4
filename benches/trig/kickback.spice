trig kickback: disturbance of the VTH pin on a 2 pe pulse 20 mV above VTH, from a rest with OUT low

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref ibias 0 {iref}

* THRESHOLD THROUGH THE DAC RESISTANCE
* The operating point is taken with VTH at least rest above the baseline and the pin tied to its
* source, so that OUT rests low even where the block is bistable. VTH returns and the tie opens well
* before the pulse, which then sees the 10 kOhm alone.
.param vth={vbase + 2*pe - 0.02}
.param vrest={max(vth, vbase + rest)}
Vth vthsrc 0 PWL(0 {vrest} {trest} {vrest} {trest + tedge} {vth})
Rth vthsrc vth {rth}
Stie vthsrc vth tie 0 tieswitch
Vtie tie 0 PWL(0 1 {topen} 1 {topen + tedge} 0)
.model tieswitch sw vt=0.5 vh=0 ron=1 roff=1e12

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
.csparam out_max_low={0.1*vdd}
.csparam tpulse={tpulse}
.tran {tstep} {tstop} 0 {tmax}

* OUT is read from the pulse on, and only when it was low at the pulse.
.control
run
meas tran rest find v(out) at=$&tpulse
let after = v(out)*(rest lt out_max_low)*(time ge tpulse)

* FROM THE VIN CROSSING UNTIL OUT HAS SETTLED HIGH
meas tran tin when v(vin)=$&level rise=1
meas tran tsettle when after=$&settled rise=1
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
