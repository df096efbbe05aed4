* trig stand-in, an output expression cut short
.subckt trig VDD VSS VIN VTH IBIAS OUT
Vbias IBIAS VSS 0.6
Bout OUT VSS V = v(VDD)*(v(VIN) >
.ends trig
