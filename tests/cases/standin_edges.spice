* trig stand-in, OUT with up to four edges at set times, the first leaving the start state
* With follow=1 the start state is that of a comparator, high while VIN lies above VTH.
.subckt trig VDD VSS VIN VTH IBIAS OUT params: start=0 follow=0 low=0 high=1 edge=1n t1=1 t2=2 t3=3 t4=4
Vbias IBIAS VSS 0.6
Vstate state VSS PWL(0 {start} {t1} {start} {t1+edge} {1-start} {t2} {1-start} {t2+edge} {start}
+ {t3} {start} {t3+edge} {1-start} {t4} {1-start} {t4+edge} {start})
Bout OUT VSS V = v(VDD)*({low} + ({high} - {low})*(({follow} > 0.5 && v(VIN) > v(VTH)) ? 1 - v(state) : v(state)))
.ends trig
