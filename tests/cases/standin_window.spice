* trig stand-in, a PMOS pair on resistor loads with a tail from a fixed gate voltage, on the stand-in kit's devices
.subckt trig VDD VSS VIN VTH IBIAS OUT params: gate=0.6 load=41.234k
Vbias IBIAS VSS 0.6
Vgate T VSS {gate}
XM5 S T VDD VDD sky130_fd_pr__pfet_01v8_lvt
XM1 A VIN S S sky130_fd_pr__pfet_01v8_lvt
XM2 B VTH S S sky130_fd_pr__pfet_01v8_lvt
Rloada A VSS {load}
Rloadb B VSS {load}
Rout OUT VSS 1k
.ends trig
