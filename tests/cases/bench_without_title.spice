* trig untitled: the first line is a comment, which ngspice would take as the title

Vdd vdd 0 {vdd}
Xdut vdd 0 vin vth ibias out trig
.op
.end
