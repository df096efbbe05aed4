* trig stand-in, a comparator with its own rising and falling trip points and a VDD term
.subckt trig VDD VSS VIN VTH IBIAS OUT params: up=0 down=0 nominal=1.2 gain_above=0 gain_below=0
Vbias IBIAS VSS 0.6

* TRIP POINT
* It moves from up to down as the state goes high, and by gain_above or gain_below times the
* distance of VDD above or below nominal.
Bstate state VSS V = 0.5*(1 + tanh((v(VIN) - v(VTH) - {up} - ({down} - {up})*v(memory)
+ - {gain_above}*max(v(VDD) - {nominal}, 0) - {gain_below}*min(v(VDD) - {nominal}, 0))/10u))
Rmemory state memory 10k
Cmemory memory VSS 1f
Bout OUT VSS V = v(VDD)*v(state)
.ends trig
