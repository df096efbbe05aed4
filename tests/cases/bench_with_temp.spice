trig temp: a bench that sets its own temperature
.temp 85

Vdd vdd 0 {vdd}
Xdut vdd 0 vin vth ibias out trig
.op
.end
