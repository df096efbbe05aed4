review: VIN swept from 0 V to VDD and back

Vdd vdd 0 {vdd}
Iref ibias 0 {iref}
Vth vthsrc 0 {vth}
Rth vthsrc vth {rth}
Vin vin 0 PWL(0 0 {thalf} {vdd} {2*thalf} 0)
Xdut vdd 0 vin vth ibias out block
Cload out 0 {cload}

.tran 1n {2*thalf} 0 {tmax}
.save v(vin) v(out) v(xdut.s) v(xdut.c)
.control
set wr_singlescale
set wr_vecnames
run
wrdata range.dat v(vin) v(out) v(xdut.s) v(xdut.c)
.endc
.end
