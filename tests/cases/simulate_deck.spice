trig small: a bench in sign-off form for the runner's deck checks

* BENCH CONDITIONS
.param rate=500
.param span=0.1 level=0.39

* SUPPLY AND BLOCK
Vdd vdd 0 {vdd}
Vin vin 0 {level}
Vth vth 0 {level}
Iref ibias 0 2u
Xdut vdd 0 vin vth ibias out trig

.control
op
echo "out_v = $&v(out)"
.endc
.end
