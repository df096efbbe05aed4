* trig wiring, resistors and a device but no capacitor
.subckt trig VDD VSS VIN VTH IBIAS OUT
X0 a__a_382_5773t10 VIN__label1xt1 s__a_112_8253t11 VDD__label0xt23 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
Rw0 s__a_112_8253t11 s__a_112_8253n17 14.3971
.ends trig
