chrel explore: trip points on a slow ramp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref ibias 0 {iref}

* THRESHOLD AND RAMP
Vth vthsrc 0 {vth}
Rth vthsrc vth {rth}
Vin vin 0 PWL(0 {vth-span} {thalf} {vth+span} {2*thalf} {vth-span})

* BLOCK AND LOAD
Xdut vdd 0 vin vth ibias out block
Cload out 0 {cload}

.tran {tstep} {2*thalf} 0 {tmax}
.save v(vin) v(out)

.control
set wr_singlescale
set wr_vecnames
run
wrdata ramp.dat v(vin) v(out)
.endc
.end
