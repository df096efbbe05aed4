review: VDD and the bias current ramped up together from zero

Vdd vdd 0 PWL(0 0 {trise} {vdd})
Iref ibias 0 PWL(0 0 {trise} {iref})
Vth vthsrc 0 {vth}
Rth vthsrc vth {rth}
Vin vin 0 {vin}
Xdut vdd 0 vin vth ibias out block
Cload out 0 {cload}

.tran 1n {trise+2u} 0 5n uic
.save v(out) v(xdut.c) v(xdut.d) v(xdut.e)
.control
set wr_singlescale
set wr_vecnames
run
wrdata powerup.dat v(out) v(xdut.c) v(xdut.d) v(xdut.e)
.endc
.end
