trig lib: a bench that loads its own models
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

Vdd vdd 0 {vdd}
Xdut vdd 0 vin vth ibias out trig
.op
.end
