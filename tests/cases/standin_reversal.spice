* trig stand-in, a comparator whose OUT is also high while VIN is below bottom, a phase reversal
.subckt trig VDD VSS VIN VTH IBIAS OUT params: bottom=0.1
Vbias IBIAS VSS 0.6
Bout OUT VSS V = v(VDD)*max(0.5*(1 + tanh((v(VIN) - v(VTH))/10u)), 0.5*(1 - tanh((v(VIN) - {bottom})/10u)))
.ends trig
