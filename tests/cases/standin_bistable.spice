* trig stand-in, a comparator with wide hysteresis and a fixed delay, whose operating point inside the band is the high state
.subckt trig VDD VSS VIN VTH IBIAS OUT params: up=0 down=-45m delay=3n
Vbias IBIAS VSS 0.6

* STATE
* The low state is solved for, and the search for the operating point starts it at zero, so that
* OUT starts high wherever VIN lies between the trip points.
Blow low VSS V = 0.5*(1 + tanh(({down} + ({up} - {down})*v(memory) - v(VIN) + v(VTH))/10u))
Rmemory low memory 10k
Cmemory memory VSS 1f

* DELAY
Bdrive drive VSS V = v(VDD)*(1 - v(low))
Tdelay drive VSS OUT VSS Z0=50 TD={delay}
Rmatch OUT VSS 50
.ends trig
