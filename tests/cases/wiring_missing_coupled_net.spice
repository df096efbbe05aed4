* trig wiring, net E of the pair C-E without a capacitor
.subckt trig VDD VSS VIN VTH IBIAS OUT
X0 a__a_382_5773t10 VIN__label1xt1 s__a_112_8253t11 VDD__label0xt23 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
Rw0 s__a_112_8253t11 s__a_112_8253n17 14.3971
Cw0 s__a_112_8253n17 a__a_382_5773n10 8e-15
Cw1 b__a_326_6436n11 n__a_440_6988n2 1e-15
Cw2 c__a_348_3473t14 d__a_326_2455n1 1e-15
Cw3 h__a_526_222n1 VSS 1e-15
Cw4 vcl__a_112_5053n1 x__a_218_5053t0 1e-15
Cw5 f__a_176_1723n1 g__a_218_1608n0 1e-15
.ends trig
