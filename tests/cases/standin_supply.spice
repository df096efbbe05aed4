* trig stand-in, OUT level and supply current set by the comparator state and the VTH end
.subckt trig VDD VSS VIN VTH IBIAS OUT params: middle=0.39 low_at_low=0 low_at_high=0 high_at_low=1.2
+ high_at_high=1.2 idd_low_at_low=0 idd_low_at_high=0 idd_high_at_low=0 idd_high_at_high=0
Vbias IBIAS VSS 0.6
Bout OUT VSS V = v(VIN) > v(VTH) ? (v(VTH) < {middle} ? {high_at_low} : {high_at_high})
+ : (v(VTH) < {middle} ? {low_at_low} : {low_at_high})
Bsupply VDD VSS I = v(VIN) > v(VTH) ? (v(VTH) < {middle} ? {idd_high_at_low} : {idd_high_at_high})
+ : (v(VTH) < {middle} ? {idd_low_at_low} : {idd_low_at_high})
.ends trig
