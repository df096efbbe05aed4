trig seed: a bench that fixes its own mismatch seed
.options method=gear seed=7

Vdd vdd 0 {vdd}
Xdut vdd 0 vin vth ibias out trig
.op
.end
