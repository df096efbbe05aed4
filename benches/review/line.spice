review: VDD steps of 60 mV in 1 ns with VIN held near VTH

Vdd vdd 0 PWL(0 {vdd} 300n {vdd} 301n {vdd+step} 700n {vdd+step} 701n {vdd} 1100n {vdd} 1101n {vdd-step} 1500n {vdd-step} 1501n {vdd} 1900n {vdd})
Iref ibias 0 {iref}
Vth vthsrc 0 {vth}
Rth vthsrc vth {rth}
Vin vin 0 {vin}
Xdut vdd 0 vin vth ibias out block
Cload out 0 {cload}

.tran 0.1n 1900n 0 1n
.save v(out) v(xdut.c) v(xdut.e) v(vdd)
.control
set wr_singlescale
set wr_vecnames
run
wrdata line.dat v(out) v(xdut.c) v(xdut.e) v(vdd)
.endc
.end
