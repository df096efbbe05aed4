* trig stand-in, a comparator with its own rising and falling trip points and a fixed delay
.subckt trig VDD VSS VIN VTH IBIAS OUT params: up=0 down=0 delay=3n
Vbias IBIAS VSS 0.6

* TRIP POINT, FROM UP TO DOWN AS THE STATE GOES HIGH
Bstate state VSS V = 0.5*(1 + tanh((v(VIN) - v(VTH) - {up} - ({down} - {up})*v(memory))/10u))
Rmemory state memory 10k
Cmemory memory VSS 1f

* DELAY
* The line rings when a time step is much longer than its delay, so this stand-in serves the pulse
* benches only.
Bdrive drive VSS V = v(VDD)*v(state)
Tdelay drive VSS OUT VSS Z0=50 TD={delay}
Rmatch OUT VSS 50
.ends trig
