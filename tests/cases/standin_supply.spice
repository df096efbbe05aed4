* trig stand-in, OUT level and supply current set by the comparator state, the VTH end and VIN
* In the low state the current moves by slope (A/V) for each volt that VIN lies below VTH, and OUT
* takes the under levels while VIN lies below under. A bump of current (bump_at_low, bump_at_high)
* sits bump_below under VTH, and OUT stands at half the supply within mid_width under VTH.
.subckt trig VDD VSS VIN VTH IBIAS OUT params: middle=0.39 under=0.34 low_at_low=0 low_at_high=0
+ low_under_at_low=0 low_under_at_high=0 high_at_low=1.2 high_at_high=1.2 idd_low_at_low=0 idd_low_at_high=0
+ idd_high_at_low=0 idd_high_at_high=0 slope=0 bump_at_low=0 bump_at_high=0 bump_below=1m bump_width=0.2m
+ mid_width=0
Vbias IBIAS VSS 0.6
Bout OUT VSS V = v(VIN) > v(VTH) ? (v(VTH) < {middle} ? {high_at_low} : {high_at_high})
+ : v(VIN) > v(VTH) - {mid_width} ? 0.6
+ : v(VIN) < {under} ? (v(VTH) < {middle} ? {low_under_at_low} : {low_under_at_high})
+ : (v(VTH) < {middle} ? {low_at_low} : {low_at_high})
Bsupply VDD VSS I = v(VIN) > v(VTH) ? (v(VTH) < {middle} ? {idd_high_at_low} : {idd_high_at_high})
+ : (v(VTH) < {middle} ? {idd_low_at_low} : {idd_low_at_high}) + {slope}*(v(VTH) - v(VIN))
+ + (v(VTH) < {middle} ? {bump_at_low} : {bump_at_high})*exp(-pow((v(VTH) - v(VIN) - {bump_below})/{bump_width}, 2))
.ends trig
