trig plain: a bench without the shaper or settings of its own

Vdd vdd 0 {vdd}
Vin vin 0 {vbase}
Xdut vdd 0 vin vth ibias out trig
.op
.end
