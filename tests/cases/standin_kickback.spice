* trig stand-in, a latching comparator with a fixed delay that pushes current pulses into VTH
.subckt trig VDD VSS VIN VTH IBIAS OUT params: delay=3n push=0 push_start=0.5n pull=0 pull_start=1.5n
+ width=0.5n early=0
Vbias IBIAS VSS 0.6

* STATE
* The 30 mV of hysteresis hold it high through the pulses, and leave the baseline outside the band
* so that the operating point has one solution.
Bstate state VSS V = 0.5*(1 + tanh((v(VIN) - v(VTH) + 0.03*v(memory))/10u))
Rmemory state memory 10k
Cmemory memory VSS 1f

* OUT
Bdrive drive VSS V = v(VDD)*v(state)
Tdelay drive VSS OUT VSS Z0=50 TD={delay}
Rmatch OUT VSS 50

* PULSES, TIMED FROM THE STATE EDGE, AND ONE FROM 3 TO 5 NS
Tpush_on state VSS push_on VSS Z0=50 TD={push_start}
Rpush_on push_on VSS 50
Tpush_off state VSS push_off VSS Z0=50 TD={push_start + width}
Rpush_off push_off VSS 50
Tpull_on state VSS pull_on VSS Z0=50 TD={pull_start}
Rpull_on pull_on VSS 50
Tpull_off state VSS pull_off VSS Z0=50 TD={pull_start + width}
Rpull_off pull_off VSS 50
Vtimed timed VSS PWL(0 0 3n 0 3.1n 1 5n 1 5.1n 0)
Bkick VSS VTH I = {push}*(v(push_on) - v(push_off)) - {pull}*(v(pull_on) - v(pull_off)) + {early}*v(timed)
.ends trig
